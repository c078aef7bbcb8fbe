step: a deck whose parameters give the defaults
.param vdd=1.8 cload=100p istep=10m
.param tr={100n + 1u}
.end
