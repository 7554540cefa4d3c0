[kuio_pre_nand2]
description = "NAND with the output misnamed"
function = { Z = "!(A&B)" }
kit_cell = "sg13g2_nand2_1"
