* Stand-in header: the supply alone, no device models
.param vdd=1.8
