* join netlist that opens a subcircuit inside another
.SUBCKT kuio_drv_npbal_join PAD PGATE NGATE IOVDD IOVSS
.SUBCKT inner A B
.ENDS
.ENDS
