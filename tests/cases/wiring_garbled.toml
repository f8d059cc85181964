# a wiring file whose pair lost its value
[trim_dac]
ports = ["G", "VDD"]
pairs = [
    ["G", "VDD"],
]

[trim_dac.totals]
G   = 781.0
VDD = 781.0
