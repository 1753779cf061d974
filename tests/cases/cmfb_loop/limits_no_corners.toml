[[spec]]
name = "cmfb_phase_margin"
figure = "cmfb.phase_margin_deg"
min = 45
unit = "degrees"
