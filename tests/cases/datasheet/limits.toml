# a small specification for the datasheet generator's tests
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"

[[spec]]
name = "ring_error"
about = "Ring frequency error | in lock"
figure = "ring.freq_error_ppm"
max = 100
unit = "ppm"
at = { ratio = [8, 10] }

[[spec]]
name = "bandwidth"
about = "Closed-loop bandwidth"
figure = "model.bw_mhz"
min = 1.5
max = 3
unit = "MHz"

[[spec]]
name = "bandwidth_stretch"
about = "Closed-loop bandwidth, stretch"
figure = "model.bw_mhz"
max = 2.5
unit = "MHz"
stretch = true

[[spec]]
name = "logic_tests"
about = "Failed tests of the RTL"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the RTL has no transistor corner"

[[spec]]
name = "flow_setup"
about = "Worst setup slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow has its own corners"
