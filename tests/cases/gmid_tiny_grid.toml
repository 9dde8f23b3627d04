# Tiny sweep grid of the table tests, swept into build/test_tables/ by the tests

corners = ["tt"]
temperatures = [27]
vgs = { start = 0.0, stop = 0.5, step = 0.05 }
vds = { start = 0.05, stop = 0.5, step = 0.05 }
vsb = { start = -0.4, stop = 0.5, step = 0.3 }
coarse_vds_every = 5
noise_vds = [0.25]
noise_vsb = [0.0, 0.2]
noise_frequency = 1000.0

[device.nfet_01v8_lvt]
lengths = [1.0, 2.0]
widths = [1.0, 3.0]

[device.pfet_01v8_lvt]
lengths = [1.0, 2.0]
widths = [1.0, 3.0]
