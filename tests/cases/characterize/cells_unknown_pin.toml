[kuio_pre_nand2]
description = "NAND with a stray pin"
function = { Y = "!(A&C)" }
kit_cell = "sg13g2_nand2_1"
