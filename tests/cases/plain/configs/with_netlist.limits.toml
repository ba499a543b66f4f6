kind = "models"

[library]
netlist = "build/extract/{cell}.spice"
