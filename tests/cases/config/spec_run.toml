include = "config/spec_run.limits.toml"

[library]
cells = ["leaf"]

[[bench]]
name = "model"
command = "tclsh bench/model.tcl"
cell = ["leaf"]

# the model's own output
[[spec]]
name = "model_vout"
about = "Model output"
figure = "model.vout_dc"
min = 1.17
max = 1.23
unit = "V"
out_of_reach = [
  "attempt_1.txt",
  "attempt_2.txt",
]
