# =============================================================================
# pins.tcl  Pin sides of the conversion logic
# =============================================================================

# The comparator's strobe and answers share the clock's edge, so that the
# half-cycle path from the strobe through the latch to the registers carries
# no wire across the block.
set_io_pin_constraint -group -order -pin_names {dp dn rdy clk cmp_clk} -region left:*
