.param sw_vth0_other = 0.5
