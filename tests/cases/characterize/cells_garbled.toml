[kuio_pre_nand2
description = "cut"
