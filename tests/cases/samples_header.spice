* tt at 27 degC without mismatch, no model files, for the signoff variables only
.temp 27
.param mc_mm_switch=0 mc_pr_switch=0
