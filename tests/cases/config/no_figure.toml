[[spec]]
name = "function"
about = "Output voltage"
min = 1.17
