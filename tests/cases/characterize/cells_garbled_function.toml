[kuio_pre_nand2]
description = "NAND whose function is cut short"
function = { Y = "!(A&" }
kit_cell = "sg13g2_nand2_1"
