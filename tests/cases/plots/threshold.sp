threshold deck as signoff copies it
.param vdd=2.8
.param slot=16u edge=10n
.end
