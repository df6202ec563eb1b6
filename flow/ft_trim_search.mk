# SYNTHESIS
# ABC takes the period in ps, while the SDC's is in ns, so the flow's own reading of the SDC
# would ask ABC for 31.25 ps.
export ABC_CLOCK_PERIOD_IN_PS = 31250

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55

# PINS
# The pins are kept to the top and bottom edges (met2). On the left and right edges they are met3,
# and a met4 strap that falls near the edge puts its met3 via pads within spacing of them, which
# the router could not clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
