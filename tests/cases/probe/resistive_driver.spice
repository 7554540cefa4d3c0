* Fixed resistors from PAD to both rails, for hand-calculated PAD currents
* PAD reaches IOVSS through 1 kohm and IOVDD through 3 kohm whatever the
* gates do, so sinking and sourcing differ by a factor of three.
.subckt resistive_driver PAD PGATE NGATE IOVDD IOVSS
rsink PAD IOVSS 1k
rsource PAD IOVDD 3k
.ends resistive_driver
