ridgedrive fullscale: steady full-scale input and overload recovery, whole circuit
.param sig_dc=0.35 sig_amp=0 sig_freq=1k en_at=5u test_on=0

* After the 40-period window the input steps to 1.5 times its value for 10
* carrier periods of 2.5 us, and the run ends 8 periods after the step back.
* The window ends within 5 periods of the step, earlier on the faster carrier
* at 2.0 V.
.param over_at={220u - 35u*max(vdd - 1.8, 0)} over_len=25u over_dc={0.5*sig_dc}
.include $ROOT/benches/common/pins.spice
.csparam run_stop={220u - 35u*max(vdd - 1.8, 0) + 25u + 20u}

* The sequencer's XSPICE bridges make ngspice cut trtol from 7 to 1 for the
* whole circuit, which takes 2.9 times the timepoints a period. xtrtol keeps
* the default that every block bench runs with.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(spo) v(sno) i(vload) i(vdds) i(vpvdds) v(vdd) v(pvdd) v(en) v(xdut.mute)
save v(xdut.clk) v(xdut.cmpp) v(xdut.cmpn)
set xtrtol=7
tran 10n $&run_stop
let vdiff = v(outp) - v(outn)
let vin = v(spo) - v(sno)
let iload = i(vload)
let pdd = -i(vdds)*v(vdd) - i(vpvdds)*v(pvdd)
let mute = v(xdut.mute)
let clk = v(xdut.clk)
let en = v(en)
let cmpp = v(xdut.cmpp)
let cmpn = v(xdut.cmpn)
wrdata wave.dat vdiff vin iload pdd mute clk en cmpp cmpn
rusage all
shell sh $ROOT/benches/common/cpu_seconds.sh
.endc
.end
