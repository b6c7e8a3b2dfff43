* Bench levels
.param vbl_v=0.55
.param vth_v=0.617
.param iref_a=100n
.param ileak_a=10n
.param cinj_f=5f
.param rsource=1k
