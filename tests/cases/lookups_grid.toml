# Small sweep grid of the lookups tests, at tt only, swept into build/test_tables/
# by the tests

corners = ["tt"]
temperatures = [0, 27]

# the stage at tt_0c and 27 C lies inside VGS 0.30 to 0.34 V, VDS 0.08 to 0.32 V and
# VSB -0.15 to 0 V
vgs = { start = 0.0, stop = 0.46, step = 0.02 }
vds = { start = 0.05, stop = 0.35, step = 0.01 }
vsb = { start = -0.2, stop = 0.1, step = 0.1 }
coarse_vds_every = 5

noise_vds = [0.1, 0.5]
noise_vsb = [-0.2, 0.1]
noise_frequency = 1000.0

# the sizes of the test stage and one more of each axis
[device.nfet_01v8_lvt]
lengths = [0.5, 1.0]
widths = [1.0, 5.0]

[device.pfet_01v8_lvt]
lengths = [1.0, 2.0]
widths = [1.0, 3.0]
