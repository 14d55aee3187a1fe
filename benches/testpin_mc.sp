ridgedrive testpin_mc: sense path reading error at DC
* A +25 mV bridge difference about VDD/2, read through rd_sense and divided by 8

VDD   vdd  0 {vdd}
VON   on   0 {vdd}
VSEN  sen  0 {vdd}
IBIAS vdd  ibias 5u

VBSP sp 0 {vdd/2 + 12.5m}
VBSN sn 0 {vdd/2 - 12.5m}
VREFS vrefs 0 {vdd/2}
RREF  vrefs vref 1k
RMET  vtest vref 10meg
CMET  vtest vref 100p

XBIAS ibias on ibota ibcar ibcmp1 ibcmp2 ibsns vdd 0 rd_bias
XDUT  sp sn vref vtest sen ibsns vdd 0 rd_sense

.control
set num_threads=1
op
let reading_error_mv = 1000*((v(vtest) - v(vref))/8 - (v(sp) - v(sn)))
print reading_error_mv
.endc
.end
