kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 55
unit = "deg"
about = "phase margin of the test loop"

[[spec]]
name = "supply_power"
figure = "loop.power_uw"
max = 180
unit = "uW"
corners = ["tt"]

[[spec]]
name = "model_sndr"
figure = "model.sndr_db"
min = 72
unit = "dB"
