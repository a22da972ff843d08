test: a deck
* BODY
set step = 10p
v1 a 0 {vdd}
.include $ROOT/x.spice
.end
