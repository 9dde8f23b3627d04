# Small sweep grid for the chart test, in V and um

corners = ["tt", "sf", "fs"]
temperatures = [0, 27, 70]

vgs = { start = 0.0, stop = 0.5, step = 0.05 }
vds = { start = 0.05, stop = 0.5, step = 0.05 }
vsb = { start = -0.4, stop = 0.4, step = 0.4 }
coarse_vds_every = 5

noise_vds = [0.25, 0.5]
noise_vsb = [0.0, 0.4]
noise_frequency = 1000.0

[device.nfet_01v8_lvt]
lengths = [0.5, 2.0]
widths = [1.0, 3.0]

[device.pfet_01v8_lvt]
lengths = [0.5, 2.0]
widths = [1.0, 3.0]
