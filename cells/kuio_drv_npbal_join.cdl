* kuio_drv_npbal_join: kuio_drv_npbal in a slot between two kit I/O cells
* The left neighbour is the kit's 16 mA output cell, the right one its IOVDD
* supply cell, whose side edges the kit draws differently. The join holds
* no circuit of its own; it shows that the driver abuts both. The kit cells'
* ports follow the order of the kit's I/O SPICE netlist, from which
* kuballast.blocks.join adds their subcircuits to the netlist it builds.
.SUBCKT kuio_drv_npbal_join C2P_L PADOUT_L PAD PGATE NGATE IOVDD IOVSS VDD VSS
*.PININFO C2P_L:I PADOUT_L:B PAD:B PGATE:I NGATE:I IOVDD:B IOVSS:B VDD:B VSS:B
XL VSS VDD IOVSS IOVDD C2P_L PADOUT_L sg13g2_IOPadOut16mA
XD PAD PGATE NGATE IOVDD IOVSS kuio_drv_npbal
XR VSS VDD IOVSS IOVDD sg13g2_IOPadIOVdd
.ENDS
