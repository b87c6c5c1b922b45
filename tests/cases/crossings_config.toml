[[corner]]
name = "ss_cold_typical_passives"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot_low_vdd"
process = "ff"
vdd = 1.62
temp = 85

[[spec]]
name = "startup_time"
figure = "startup.t90_ns"
max = 50
unit = "ns"

[[spec]]
name = "inverter_loop_margin"
figure = "divloop.pm_deg"
min = 45
unit = "deg"
