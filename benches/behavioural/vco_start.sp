* Start state for the transistor ring (tt): band 2 gives 491.52 MHz at 0.838 V with vreg at 1.5 V
.param band = 2
.param vctrl_start = 0.838
.param ref_delay = 5.75n
.ic v(xpll.xvco.r1) = 0 v(xpll.xvco.r2) = 1.5 v(xpll.xvco.r3) = 0 v(xpll.xvco.r4) = 1.5 v(xpll.xvco.r5) = 0.75
