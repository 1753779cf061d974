# what the OTA's netlist rules read, as empty stand-ins for runs of a copied Makefile
OTA_SOURCES = ("blocks/ota/ota.sch", "blocks/ota/ota.sym", "blocks/ota/design.toml", "benches/ota_op.sch",
               "benches/ota_ac.sch", "benches/ota_noise.sch", "benches/ota_offset.sch", "benches/ota_cmfb.sch",
               "benches/ota_closedloop.sch", "benches/ota_loop.sch", "benches/ota_loop.sym", "benches/ota_unity.sch",
               "benches/ota_unity.sym", "sg13analog/netlist.py", "sg13analog/sizing/xschem_sizes.py")


def touch_ota_sources(folder):
    for name in OTA_SOURCES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).touch()
