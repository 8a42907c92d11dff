# Flat extraction of the final GDS

# Flatten before extracting
# The hierarchical extraction of the routed block takes minutes of Magic's
# time and gives the same supply capacitance within 0.2%.
gds read $::env(FLOW_GDS)
load $::env(FLOW_DESIGN)
flatten flat_block
load flat_block

# Every capacitance, however small
extract path $::env(FLOW_EXTRACT_DIR)
extract all
ext2spice cthresh 0
ext2spice -o $::env(FLOW_EXTRACT_DIR)/block.spice
quit -noprompt
