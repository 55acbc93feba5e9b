* MIM corner parameters with the growth written without its corner term
.param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16}
.param sw_cap_mim_dw = 1.5e-07 + 9.5e-08
