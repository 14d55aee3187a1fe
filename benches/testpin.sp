ridgedrive testpin: test mode, bridge offset forced to -25 mV or +25 mV
.param sig_dc=0 sig_amp=0 sig_freq=1k en_at=5u test_on=1
* benches/testpin.py runs the deck once for each sign of the offset, each
* in its own ngspice: the sequencer's Icarus run cannot be started twice
* in one process
.param force_a=62.5n force_b=0
.include $ROOT/benches/common/pins.spice

* ------------------------------------------------------------------------------
* Offset forcing
* ------------------------------------------------------------------------------
* 62.5 nA drawn from one summing node moves the bridge by 62.5 nA x 400 kohm
* = 25 mV, negative from the INP node and positive from the INN node. A dead,
* reversed or wrong-gain sense path reads far from one of the two offsets.
IFORCEA xdut.xint.sa 0 {force_a}
IFORCEB xdut.xint.sb 0 {force_b}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(vtest) v(vref) v(en) v(xdut.ben) v(xdut.clk)
tran 10n 300u
let vdiff = v(outp) - v(outn)
let reading = v(vtest) - v(vref)
let ben = v(xdut.ben)
let clk = v(xdut.clk)
let en = v(en)
wrdata wave.dat vdiff reading ben clk en
.endc
.end
