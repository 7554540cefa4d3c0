[kuio_pre_nand2]
description = "NAND without its kit cell"
function = { Y = "!(A&B)" }
