# Second specification for the reuse tests: 150 uA full scale at 200 MHz
kit = "ihp-sg13g2"
cell = "tinsel_pd200"
clock_mhz = 200.0
full_scale_ua = 150.0          # peak differential input current, 0 dBFS
photocurrent_ua = 10.0         # DC on each input
input_capacitance_pf = 0.5     # on each input
vcc_v = 3.3
limits = "signoff/photodiode_400m.limits.toml"

[loop]
order = 2
ntf = "spread"
osr = 32
pulse = "nrz"
compensation = "k0 through Rz"
