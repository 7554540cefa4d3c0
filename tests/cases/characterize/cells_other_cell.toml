[kuio_pre_xor2]
description = "a cell that the CDL does not hold"
function = { Y = "A^B" }
kit_cell = "sg13g2_xor2_1"
