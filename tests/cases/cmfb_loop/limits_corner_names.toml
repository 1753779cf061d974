corner = ["tt", "ss_hot", "ff_cold"]
