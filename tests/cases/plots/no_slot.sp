threshold deck without its slot
.param vdd=2.8 edge=10n
.end
