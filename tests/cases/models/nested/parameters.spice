* mismatch coefficients
.include deeper.spice
.param sw_mm_vth0_test = 0.0041
