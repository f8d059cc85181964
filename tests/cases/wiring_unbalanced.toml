# a wiring file whose totals hold twice the pairs
[trim_dac]
ports = ["G", "VDD"]
pairs = [
    ["G", "VDD", 781.0],
]

[trim_dac.totals]
G   = 1562.0
VDD = 1562.0
