[[spec]]
name = "gain"
figure = "conversion.gain_ohm"
min = 4000
unit = "Ohm"
about = "Conversion gain"

[[spec]]
name = "ripple"
figure = "psrr.gate_ripple_vv"
max = 0.02
unit = "V/V"
about = "Gate ripple"
