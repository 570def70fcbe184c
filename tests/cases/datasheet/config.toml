# a small configuration for the datasheet generator's tests
[[cell]]
name = "ring"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "ring"
command = "python3 ring.py"
cell = ["ring", "bias"]

[[bench]]
name = "pfd"
deck = "pfd.sp"
cell = ["pfd"]

[[bench]]
name = "model"
command = "python3 model.py"
cell = ["ring", "pfd"]

[[bench]]
name = "logic"
command = "python3 logic.py"

[[spec]]
name = "i2_noise"
about = "I2 noise at 1 MHz"
figure = "pfd.i2_noise_1m"
max = 2.5e-08
unit = "1/sqrt(Hz)"
