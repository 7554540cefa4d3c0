# Characterisation grid and thresholds

# index by count: 5 input slews by 5 output loads for row cells
SLEWS_NS = (0.01, 0.05, 0.15, 0.5, 1.5)
LOADS_PF = (0.001, 0.01, 0.02, 0.05, 0.15)

# Liberty thresholds, in percent of the supply
DELAY_PCT = 50
SLEW_LOWER_PCT = 20
SLEW_UPPER_PCT = 80

# the point that Verilog delays and datasheet headlines are taken at
REFERENCE_SLEW_NS = 0.05
REFERENCE_LOAD_PF = 0.01

# simulated time around each input edge; the output must settle inside it
EDGE_START_NS = 0.2
EDGE_WINDOW_NS = 10.0
SETTLED_FRACTION = 0.02

# transient accuracy; a test compares these steps with 1 ps steps on kuio_pre_nand2
STEP_NS = 0.001
MAX_STEP_NS = 0.02
TRANSIENT_OPTIONS = "method=gear reltol=1e-4 trtol=0.5 chgtol=1e-16"

# solve leakage with small gmin and abstol, because a state may draw only tens of pA
LEAKAGE_OPTIONS = "gmin=1e-15 abstol=1e-15 vntol=1e-9"


def full_ramp_ns(slew_ns: float) -> float:
    """Time of a straight ramp from rail to rail whose thresholds are slew_ns apart."""
    return slew_ns * 100.0 / (SLEW_UPPER_PCT - SLEW_LOWER_PCT)


# index by count: 3 input slews by 3 pad loads for the pad drivers, around cpad
BLOCK_SLEWS_NS = (0.1, 0.4, 1.6)
BLOCK_LOADS_PF = (2.0, 10.0, 20.0)

# the point that the drivers' Verilog delays and datasheet headlines are taken at
BLOCK_REFERENCE_SLEW_NS = 0.4
BLOCK_REFERENCE_LOAD_PF = 10.0

# time around each input edge of a driver; PAD must settle inside it at the largest load
BLOCK_EDGE_WINDOW_NS = 16.0
BLOCK_MAX_STEP_NS = 0.05

# A driver's deck holds a hundred times the devices of a row cell's, so it takes
# ten times the row cells' reltol: that moved its delays by under 0.05 %.
BLOCK_TRANSIENT_OPTIONS = "method=gear reltol=1e-3 trtol=0.5 chgtol=1e-16"

# A driver leaves Z into its load alone. Its disable delay ends when the current
# that it drives into a resistor to mid-rail falls to half its driven value,
# because a floating PAD on a capacitor would never move. Half, not a tenth:
# the block's own PAD capacitance takes a tenth of the pull's current at 2 pF.
# Its transition is the time in which that current falls from 80 to 20 %.
DISABLE_PULL_OHM = 10e3
DISABLE_CURRENT_FRACTION = 0.5

# charge PAD with the driver off by a ramp of this length, for its capacitance
PAD_RAMP_NS = 1.0
