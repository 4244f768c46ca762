kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "function"
about = "Output voltage"
figure = "regulate.vout"
min = 1.17
max = 1.23
unit = "V"
at = {iload = [1e-3, 1e-2]}

[[spec]]
name = "iq_stretch"
about = "Quiescent current (stretch)"
figure = "iq.iq_ua"
max = 15
unit = "uA"
corners = ["tt"]
reason = "typical corner alone"
stretch = true
