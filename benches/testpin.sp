ridgedrive testpin: test mode, bridge offset forced to +25 mV or -25 mV
.param sig_dc=0 sig_amp=0 sig_freq=1k en_at=5u test_on=1
.param over_dc=0 over_at=1 over_len=1
* benches/testpin.py sets these from the corner's name
.param force_sign=1 bridge_cm=0.8564 bridge_offset=25.04m
.include $ROOT/benches/common/pins.spice

* ------------------------------------------------------------------------------
* Offset forcing
* ------------------------------------------------------------------------------
* 62.5 nA drawn from one summing node moves the bridge by 62.5 nA x 400 kohm
* = 25 mV, negative from the INP node and positive from the INN node. A dead,
* reversed or half-gain sense path reads 25 mV, 50 mV or 12.5 mV off.
.param offset={bridge_offset * force_sign}
IFORCEA xdut.xint.sa 0 {62.5n * (1 - force_sign) / 2}
IFORCEB xdut.xint.sb 0 {62.5n * (1 + force_sign) / 2}

* ------------------------------------------------------------------------------
* Sense filter held at the forced value until after BEN
* ------------------------------------------------------------------------------
* An .ic at time zero does not survive to BEN: the bridge outputs sit at PVSS
* until BEN rises and drain the 30 pF filter nodes, and the buffer's enable
* kicks VTEST by about 0.3 V, which the 12 Mohm and 1.37 pF arm restores with
* a 16 us time constant. The two filter nodes and the voltage across the VTEST
* arm capacitor are therefore held through switches at their values for the
* corner's bridge mean and forced offset (set by the bench from its own
* runs), and the buffer keeps its own loop. The hold ends about 7 us after
* BEN, once the bridge runs at its offset, because a release at BEN lets the
* start-up edges put 0.5 mV on the reading, which needs another 40 us to
* decay.
.param mean_p={bridge_cm + offset/2} mean_n={bridge_cm - offset/2}
.param mean_buf={(8*mean_p + vdd/2) / 9}
VHOLDP holdp 0 {0.2*mean_p + 0.8*mean_buf}
VHOLDN holdn 0 {0.2*mean_n + 0.8*mean_buf}
VHOLDF holdf vtest {mean_buf - vdd/2 - 8*offset}
SHOLDP xdut.xsns.f1p  holdp vdd release hold
SHOLDN xdut.xsns.f1m  holdn vdd release hold
SHOLDF xdut.xsns.bufm holdf vdd release hold
.model hold sw vt={vdd/2} vh=0.1 ron=1k roff=1e15

* BEN through 10 kohm and 1 nF, buffered so that BEN sees no load
EBEN    bencopy 0 xdut.ben 0 1
RDELAY  bencopy release 10k
CDELAY  release 0       1n

* This deck alone keeps the trtol of 1 that XSPICE sets: at trtol 7 its
* reading error moved by up to 0.4 mV and the bridge mean at tt by 10 mV
* (doc/simulation_cost.rst, section 4).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(vtest) v(vref) v(en) v(xdut.ben) v(xdut.clk)
tran 10n 160u
let vdiff = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let reading = v(vtest) - v(vref)
let ben = v(xdut.ben)
let clk = v(xdut.clk)
let en = v(en)
wrdata wave.dat vdiff common reading ben clk en
rusage all
shell sh $ROOT/benches/common/cpu_seconds.sh
.endc
.end
