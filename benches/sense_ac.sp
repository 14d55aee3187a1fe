ridgedrive sense_ac: loop gain of the sense buffer with the tester's load
* SP reaches the loop only through the buffer's non-inverting input, so with an
* AC signal on SP the loop gain is T = v(bufm) / (v(bufp) - v(bufm)).

VDD   vdd  0 {vdd}
VON   on   0 {vdd}
VSEN  sen  0 {vdd}
IBIAS vdd  ibias 5u

VBSP sp 0 dc {vdd/2} ac 1
VBSN sn 0 dc {vdd/2}
VREFS vrefs 0 {vdd/2}
RREF  vrefs vref 1k
RMET  vtest vref 10meg
CMET  vtest vref 100p

XBIAS ibias on ibota ibcar ibcmp1 ibcmp2 ibsns vdd 0 rd_bias
XDUT  sp sn vref vtest sen ibsns vdd 0 rd_sense

.control
set num_threads=1
ac dec 20 10 100meg
set wr_singlescale
set wr_vecnames
option numdgt=7
let feedback_re = real(v(xdut.bufm))
let feedback_im = imag(v(xdut.bufm))
let drive_re = real(v(xdut.bufp))
let drive_im = imag(v(xdut.bufp))
wrdata loop.dat feedback_re feedback_im drive_re drive_im
.endc
.end
