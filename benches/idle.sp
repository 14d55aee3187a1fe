ridgedrive idle: inputs shorted, whole circuit
.param sig_dc=0 sig_amp=0 sig_freq=1k en_at=5u test_on=0
.param over_dc=0 over_at=1 over_len=1
.include $ROOT/benches/common/pins.spice

* The run ends within 5 carrier periods of the window, which ends earlier
* on the faster carrier at 2.0 V.
.csparam run_stop={218u - 35u*max(vdd - 1.8, 0)}

* The sequencer's XSPICE bridges make ngspice cut trtol from 7 to 1 for the
* whole circuit, which takes 2.9 times the timepoints a period. xtrtol keeps
* the default that every block bench runs with.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) i(vload) i(vdds) i(vpvdds) v(vdd) v(pvdd) v(en) v(xdut.mute) v(xdut.ben) v(xdut.clk) v(xdut.intp) v(xdut.intn)
set xtrtol=7
tran 10n $&run_stop
let vdiff = v(outp) - v(outn)
let iload = i(vload)
let idd = -i(vdds)
let ipdd = -i(vpvdds)
let mute = v(xdut.mute)
let ben = v(xdut.ben)
let clk = v(xdut.clk)
let intp = v(xdut.intp)
let intn = v(xdut.intn)
let en = v(en)
let outp = v(outp)
wrdata wave.dat vdiff outp iload idd ipdd mute ben clk intp intn en
rusage all
shell sh $ROOT/benches/common/cpu_seconds.sh
.endc
.end
