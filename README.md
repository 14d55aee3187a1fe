# ridgedrive

ridgedrive is the receiver driver of a hearing-aid chip on SKY130: a closed-loop
class-D bridge with naturally sampled three-level (BD) PWM. Feedback is taken
from both bridge outputs into a fully differential integrator, so comparator,
carrier, driver and dead-time errors sit behind the integrator's DC gain. What
remains of the output offset is the OTA's input offset times the noise gain of
5, and the untrimmed bridge offset must stay below 25 mV at three sigma.

## 1. Block diagram

The integrator sums the audio sources and both bridge outputs at two summing
nodes. Each integrator output is compared with one shared triangle carrier, and
each comparator drives one half of the H-bridge.

```
            Rs 10k   Rin 90k          Cint 12.5p
   VSP ---/\/\---+--/\/\--+ mute +----||-----+
                 INP       |      |           |
                           |   +--+--------+  |     +-----------+    +-----------+
                 FBN 400k  +---| sa        |--+-----| comparator|----| bridge    |--- OUTN
   OUTN ----------/\/\-----+   |  OTA with | INTN   |  (INTN)   |    | leg N     |
                               |  CMFB     |        +-----------+    +-----------+
   OUTP ----------/\/\-----+   |           | INTP   +-----------+    +-----------+
                 FBP 400k  +---| sb        |--+-----| comparator|----| bridge    |--- OUTP
                           |   +--+--------+  |     |  (INTP)   |    | leg P     |
   VSN ---/\/\---+--/\/\--+ mute +----||-----+     +-----+-----+    +-----------+
                 INN               Cint 12.5p             |
                                                   TRI ---+--- carrier 400 kHz, 0.35 to 0.65 VDD
                                                          |    (CLK, CLKBAD watchdog, VCM)
   OUTP, OUTN --- two-pole filter --- gain-8 buffer --- VTEST (referred to VREF, test mode)
```

## 2. Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, sized from gm/ID and
inverter delay tables that `sizing/gmid.py` makes from the PDK's own devices. The
top level `cells/ridgedrive.spice` only connects them.

| Cell | Contents |
|---|---|
| rd_integrator | res_high_po array (Rin, Rfb, test replica), mute switches at the summing nodes, folded-cascode OTA with nfet_01v8_lvt inputs and resistive-sense CMFB, cap_mim_m3_1 Cint, lvt MOS common-mode capacitors, reset switches |
| rd_carrier | current-steered integrator on a MIM capacitor, window comparator (PMOS pair low, NMOS pair high), NOR latch, VDD ladder for thresholds and VCM, clock watchdog with bias-loss check |
| rd_pwm_comparator | continuous comparator with nfet_01v8_lvt and pfet_01v8_lvt pairs in parallel, one a leg |
| rd_bridge_leg | non-overlap logic with immediate blocking, tapered drivers on PVDD, 2 ohm NMOS and 3 ohm PMOS switches |
| rd_sense | 1.2 Mohm and 30 pF first pole, gain-8 difference amplifier with 12 Mohm and 1.37 pF feedback, two-stage buffer |
| rd_bias | NMOS reference diode for IBIAS and a mirror bank gated by ON |
| rd_control | interim transistor gates ahead of the sequencer: ON = EN, BEN = EN and not CLKBAD, RST = not BEN, MUTE = TEST or not BEN, SEN = TEST |

## 3. Results

The table gives the figures of the locked rows on transistors at the typical
corner (tt, 1.8 V, 27 C). Each figure was made by `signoff sim
signoff/ridgedrive.toml BENCH --corner tt` on the schematic with estimated wire
loads, and the run column names the bench. Figures at the other corners are in
the report of `signoff run`, and the rows still open are listed in
`signoff/pending`.

| Row | Limit | Figure at tt | Run |
|---|---|---|---|
| bridge_offset_mean | within 25 mV | 0.0003 mV | idle |
| bridge_offset_sigma | 8.333 mV max | 2.87 mV (30 samples) | offset_mc |
| test_pin_error_mean | within 5 mV | -0.33 mV (offsets forced to -24.6 mV and +25.0 mV) | testpin |
| test_pin_error_sigma | 1.667 mV max | 0.62 mV (30 samples) | testpin_mc |
| quiescent_current | 250 uA max | 116.4 uA | idle |
| main_gain_typical | 11.79 dB to 12.29 dB | 11.88 dB | tone4k |
| main_gain | 3.8 to 4.2 | 3.951 | fullscale |
| efficiency (row at slow_hot) | 80% min | 95.4% at tt | fullscale |
| loop_phase_margin | 45 deg min | 81.0 deg (UGF 95 kHz, modulator delay 21 ns) | loop_ac |
| cmfb_phase_margin | 45 deg min | 68.9 deg | cmfb_ac |
| sense_phase_margin | 45 deg min | 106.7 deg | sense_ac |
| startup | 200 us max | 3.85 us | idle |

The whole circuit takes 1.73 s of CPU a carrier period at tt, measured on
tone4k (400 us, 160 periods, 277 s on one thread), against the plan's 1.5 s.
idle takes 1.31 s a period. tone4k also prints a THD of 0.24% for its measured
period on transistors.

## 4. Set-up and use

Two commands do all the set-up on a fresh machine with the PDK and the tools
below. The first runs the whole amplifier at typical (idle, tone4k and fullscale)
and prints their figures. The second passes the tests.

```
make typical
make check
```

`make check` runs the measurement tests (pytest) and then `signoff run` on every
configuration in `signoff/`. One bench at one corner runs with
`make bench BENCH=idle CORNER=slow_cold`.

The project needs ngspice, Python 3 with NumPy and pytest (installed by both
commands from `requirements.txt`), the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only the last line of `signoff run`,
SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

## 5. Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block, and the top level |
| benches/ | whole-circuit and row testbenches (plain ngspice decks), the loop_ac command bench |
| benches/blocks/ | each block's own testbenches, run at single corners outside CI |
| rdmeas/ | measurements: windows, means, Fourier gain and THD, efficiency, phase margin |
| sizing/ | gm/ID, on-resistance and inverter delay tables from the PDK's devices |
| signoff/ | the sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | measurement tests, planted faults (tests/faults/) |
| doc/ | design review table, design failures |
