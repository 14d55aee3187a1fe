* sequencer.sp: rd_sequencer cells through enable, test, disable and clock loss

*------------------------------------------------------------------------------
* Supply
*------------------------------------------------------------------------------
Vsupply    VDD     0      {vdd}

*------------------------------------------------------------------------------
* Carrier clock
*------------------------------------------------------------------------------
* 400 kHz, rising 60 ns after each 2.5 us mark, where the outputs are sampled.
* clkrun stops the clock after the rise at 320 us and starts it again at
* 340 us, changing only while clkfree is low.
Vclkfree   clkfree 0      PULSE(0 {vdd} 60n 20n 20n 1.23u 2.5u)
Vclkrun    clkrun  0      PWL(0 {vdd} 321.8u {vdd} 321.82u 0 339.3u 0 339.32u {vdd})
Bclk       CLK     0      V = v(clkfree) * v(clkrun) / {vdd}

*------------------------------------------------------------------------------
* Enable, test and watchdog
*------------------------------------------------------------------------------
* Every input moves 0.75 us after a mark, well away from a clock edge. EN
* returns at 130.75 us while the shutdown steps run. TEST is high when EN falls
* at 213.25 us. CLKBAD follows the stopped clock 4 periods late.
Ven        EN      0      PWL(0 0 13.25u 0 13.27u {vdd} 115.75u {vdd} 115.77u 0
+                             130.75u 0 130.77u {vdd} 213.25u {vdd} 213.27u 0
+                             260.75u 0 260.77u {vdd})
Vtest      TEST    0      PWL(0 0 75.75u 0 75.77u {vdd} 100.75u {vdd} 100.77u 0
+                             200.75u 0 200.77u {vdd} 250.75u {vdd} 250.77u 0)
Vclkbad    CLKBAD  0      PWL(0 {vdd} 8.25u {vdd} 8.27u 0 330.75u 0 330.77u {vdd}
+                             350.75u {vdd} 350.77u 0)

*------------------------------------------------------------------------------
* Sequencer and loads
*------------------------------------------------------------------------------
Xdut       EN TEST CLK CLKBAD ON BEN RST MUTE SEN VDD 0 rd_sequencer

* about one gate and its wire at each input that the outputs drive
Con        ON      0      20f
Cben       BEN     0      20f
Crst       RST     0      20f
Cmute      MUTE    0      20f
Csen       SEN     0      20f

* The signoff netlist is the decks' rd_sequencer (flow/cosim.py), whose logic
* runs in Icarus. The recorded runs of the flow's transistor netlist in place
* of it added .option trtol=1 chgtol=1e-17, without which its flip-flops
* captured at random (doc/sequencer.rst).

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save VDD EN TEST CLK CLKBAD ON BEN RST MUTE SEN
tran 2.5u 412.5u 0 250n
rusage totaltime

* one sample 60 ns ahead of each clock rise
linearize VDD EN TEST CLK CLKBAD ON BEN RST MUTE SEN
wrdata sequencer_samples.txt v(VDD) v(EN) v(TEST) v(CLK) v(CLKBAD) v(ON) v(BEN) v(RST) v(MUTE) v(SEN)

let samples = length(time)
print samples
.endc

.end
