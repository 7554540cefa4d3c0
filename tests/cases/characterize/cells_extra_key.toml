[kuio_pre_nand2]
description = "NAND with a key the loader does not know"
function = { Y = "!(A&B)" }
kit_cell = "sg13g2_nand2_1"
drive = 2
