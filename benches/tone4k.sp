ridgedrive tone4k: 4 kHz at 70% of full scale, whole circuit
.param sig_dc=0 sig_amp={0.7*0.35} sig_freq=4k en_at=5u test_on=0
.param over_dc=0 over_at=1 over_len=1
.include $ROOT/benches/common/pins.spice

* The sequencer's XSPICE bridges make ngspice cut trtol from 7 to 1 for the
* whole circuit, which takes 2.9 times the timepoints a period. xtrtol keeps
* the default that every block bench runs with.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(sp) v(sn) i(vload) v(en) v(xdut.mute) v(xdut.clk)
set xtrtol=7
tran 10n 362u
let vdiff = v(outp) - v(outn)
let vin = v(sp) - v(sn)
let iload = i(vload)
let mute = v(xdut.mute)
let clk = v(xdut.clk)
let en = v(en)
wrdata wave.dat vdiff vin iload mute clk en
rusage all
shell sh $ROOT/benches/common/cpu_seconds.sh
.endc
.end
