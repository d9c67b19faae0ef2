# three cells for tests/test_generator_table.py
kind = "cells"
kit = "sky130"

[library]
cells = ["omber12t__ga_1", "omber12t__ga_2", "omber12t__gb_1"]
layout = "build/gentest/mag/{cell}.mag"
schematic = "build/gentest/schematic/{cell}.spice"
lef = ["build/gentest/lef/{cell}.lef", "lef/omber12t_site.lef"]
