[[spec]]
name   = "vpp"
figure = "pulse.vpp_diff"
min    = 0.4
unit   = "V"
about  = "Differential output"

[[spec]]
name    = "bpsk_sum"
figure  = "pulse.sum_pct"
max     = 10
unit    = "%"
samples = 2
about   = "Sum of the +1 and -1 pulses"
