* join netlist whose subcircuit is never closed
.SUBCKT kuio_drv_npbal_join PAD PGATE NGATE IOVDD IOVSS
XD PAD PGATE NGATE IOVDD IOVSS kuio_drv_npbal
