XDUT VDD 0 VOUT @CELL@
VDD VDD 0 dc {vdd}
CLOAD VOUT 0 1p

.control
set numdgt=7
op
let idd_ua = -1e6*i(VDD)
let vout_mv = 1e3*v(VOUT)
print idd_ua vout_mv
.endc
.end
