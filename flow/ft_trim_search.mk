# SYNTHESIS
# ABC takes the period in ps, while the SDC's is in ns, so the flow's own reading of the SDC
# would ask ABC for 31.25 ps.
export ABC_CLOCK_PERIOD_IN_PS = 31250

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
