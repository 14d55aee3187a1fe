ridgedrive tone4k: 4 kHz at 70% of full scale, whole circuit
.param sig_dc=0 sig_amp={0.7*0.35} sig_freq=4k en_at=5u test_on=0
.include $ROOT/benches/common/pins.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(sp) v(sn) i(vload) v(en) v(xdut.mute) v(xdut.clk)
tran 10n 400u
let vdiff = v(outp) - v(outn)
let vin = v(sp) - v(sn)
let iload = i(vload)
let mute = v(xdut.mute)
let clk = v(xdut.clk)
let en = v(en)
wrdata wave.dat vdiff vin iload mute clk en
.endc
.end
