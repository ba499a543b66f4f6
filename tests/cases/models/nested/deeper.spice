.param sw_vth0_test = 0.012
