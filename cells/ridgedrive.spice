* ==============================================================================
* ridgedrive.spice: top level of the class-D receiver driver
* ==============================================================================

.subckt ridgedrive INP INN OUTP OUTN EN TEST VTEST VREF IBIAS VDD VSS PVDD PVSS

* ------------------------------------------------------------------------------
* Bias and sequencer
* ------------------------------------------------------------------------------
XBIAS  IBIAS ON IBOTA IBCAR IBCMP1 IBCMP2 IBSNS VDD VSS rd_bias
XSEQ   EN TEST CLK CLKBAD ON BEN RST MUTE SEN VDD VSS rd_sequencer

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
* Feedback from both bridge outputs: OUTP returns to the INN summing node
XINT   INP INN OUTP OUTN INTP INTN VCM CLAMPH CLAMPL MUTE RST IBOTA ON VDD VSS rd_integrator
XCAR   TRI CLK CLKBAD VCM CLAMPH CLAMPL IBCAR ON VDD VSS rd_carrier
XCMPP  INTP TRI CMPP IBCMP1 ON VDD VSS rd_pwm_comparator
XCMPN  INTN TRI CMPN IBCMP2 ON VDD VSS rd_pwm_comparator
XLEGP  CMPP OUTP BEN VDD VSS PVDD PVSS rd_bridge_leg
XLEGN  CMPN OUTN BEN VDD VSS PVDD PVSS rd_bridge_leg

* ------------------------------------------------------------------------------
* Sense path
* ------------------------------------------------------------------------------
XSNS   OUTP OUTN VREF VTEST SEN IBSNS VDD VSS rd_sense

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Bridge outputs are wide straps to the pads and the feedback taps
Cw_outp OUTP PVSS 500f
Cw_outn OUTN PVSS 500f
Cw_intp INTP VSS  50f
Cw_intn INTN VSS  50f
Cw_tri  TRI  VSS  50f
Cw_vcm  VCM  VSS  50f
Cw_clamph CLAMPH VSS 50f
Cw_clampl CLAMPL VSS 50f
Cw_cmpp CMPP VSS  20f
Cw_cmpn CMPN VSS  20f
Cw_clk  CLK  VSS  20f

.ends ridgedrive
