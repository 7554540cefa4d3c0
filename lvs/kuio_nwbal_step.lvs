# NWell ballast bridges of the kuballast drivers
#
# The kit's derivations make every N+ diffusion in NWell an ntap and its
# connections join the NWell to each ntap, so a bridge well would join the
# finger's drain tap to the PAD island. This step runs after the last of the
# kit's derivations and before its connections. It takes every marked bridge
# well out of nwell_drw and extracts one kuio_nwbal resistor with a substrate
# terminal for each tap and island that face each other inside one well.
# The kit's I/O fillers and corner draw the same N+ strips in a guard well,
# so a well is a bridge only where it carries a kuio_nwbal text.

logger.info('kuballast: finding the marked NWell bridges')

# find marked wells with two or more N+ diffusions
kuio_nwbal_marker = text_drw.texts('kuio_nwbal')
kuio_nwbal_diffusion = nactiv.and(nwell_drw)
kuio_nwbal_well = nwell_drw.interacting(kuio_nwbal_marker).interacting(kuio_nwbal_diffusion, 2)
kuio_nwbal_ends = kuio_nwbal_diffusion.and(kuio_nwbal_well)
logger.info("kuballast: #{kuio_nwbal_well.count} bridge wells with #{kuio_nwbal_ends.count} N+ diffusions")

# cut one body for each facing pair inside one well
kuio_nwbal_body = kuio_nwbal_ends.space(50.um, projection).polygons.inside(kuio_nwbal_well)
logger.info("kuballast: #{kuio_nwbal_body.count} bridge bodies")

# take the bridge wells out of the kit's NWell
nwell_drw = nwell_drw.not(kuio_nwbal_well)

# extract each body between its two diffusions, bulk on the substrate
#
# The sheet value is 1 ohm, so R of an extracted bridge is its count of
# squares. The library gives the well's sheet resistance per corner, and its
# netlists apply it through the kuio_nwbal model.
extract_devices(resistor_with_bulk('kuio_nwbal', 1.0),
                { 'R' => kuio_nwbal_body, 'C' => ntap, 'W' => pwell_sub })

# compare the bridges by width and length alone
tolerance('kuio_nwbal', 'W', :absolute => 0.001)
tolerance('kuio_nwbal', 'L', :absolute => 0.001)
ignore_parameter('kuio_nwbal', 'R')
