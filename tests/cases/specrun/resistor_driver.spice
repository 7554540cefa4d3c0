* kuio_drv_npbal as two resistors, for the spec runner's tests
* PAD sits at the middle of IOVDD and IOVSS, and the gates load nothing.
.subckt kuio_drv_npbal PAD PGATE NGATE IOVDD IOVSS
rup IOVDD PAD 1k
rdown PAD IOVSS 1k
rpgate PGATE IOVSS 1meg
rngate NGATE IOVSS 1meg
.ends kuio_drv_npbal
