# DAPPLE-TRIP

DAPPLE-TRIP is a clocked rail comparator for the digital LDO of a power-management chip, on IHP SG13G2.
It compares the LDO's 0.9 V output, divided by 2/3, with a 0.6 V reference at 250 MHz. Its input offset
is calibrated once after reset, with no preamplifier and no offset DAC: the input pair is a pool of eight
unit NMOS devices, and the calibration logic picks the assignment of units to the two sides whose offset
is smallest. The offset of each assignment is measured with both inputs on the reference by counting the
comparator's noisy decisions (stochastic offset detection, after "Digitally Calibrated Dynamic Latched
Comparator with Stochastic Offset Voltage Detection Technique for Low-Power ADCs", section 2).

```
vrail ─► dt_divider ─ vdiv ──► dt_input_select ─ inp ─► dt_comparator ─ dip ─► dt_latch ─ outp ─► sg13g2 buffers ─► dt_calibration
vref  ─►  three equal   ─ vcalp ─►  cal=0  inp=vdiv    ─ inn ─► 8 unit NMOS,  ─ din ─►  latch stage  ─ outn ─►                    │ a[7:0] cal done resolved
          RC sources    ─ vrefn ─►  cal=1  inp=vcalp,        ▲   gate rhigh,      ▲       and SR latch                            │
                                    inn=vrefn, inp=inn      │   gate and drain   │                                                │
                                                            │   switches         │                                                │
clk ───► dt_clock_buffer ─ clkc (first stage) ──────────────┘                    │       sg13g2_lgcp_1 (enable = !done) ─ gclk ─────┘
                         └ clkl (latch stage) ───────────────────────────────────┘
```

outp is high when inp is above inn, which is when the rail is above its trip point.

## Results

The comparator core (dt_comparator: the eight units with their gate resistors and switches, the tail and
the precharge) is drawn by `layout/dt_comparator.py`, passes the kit's DRC and LVS, and every bench that
uses it simulates its extracted netlist (capacitance only). The other blocks are schematics with
estimated wire loads. The figures below are from the clean-clone CI run at commit ad4a5ab (`.ci/run`,
the four corners, two mismatch samples where a row draws mismatch). The datasheet (`doc/datasheet.rst`) has every row by
corner.

| Figure | Specification | Result | Source |
|---|---|---|---|
| Residual offset sigma after calibration, 200 instances, COUNT = 64 | at most 1 mV | 0.18 to 0.88 mV in seven of eight corner-samples; fast, sample 2: 1.031 mV (open) | model, parameters from the extracted core |
| Share of 200 batches of 200 instances over 1 mV, at the measured sigmas | at most 0.05 (own row) | 0.005 to 0.035 | model |
| Offset sigma before calibration | reported | 5.31 to 5.87 mV | model |
| Rail trip-point error after calibration, typical, samples 1 and 2 | within 4.5 mV | -0.52, +1.10 mV | transistors, core extracted |
| Rail trip-point error, every corner, two samples each | within 6 mV | -1.07 to +1.24 mV in all eight runs, every run resolved | transistors, core extracted |
| Delay from the clock edge to the SR latch output at 1 mV, clk from a 50 ps edge through 200 Ohm | at most 1000 ps | 462 ps (fast) to 986 ps (slow_cold). A slower clk edge adds delay, and a kit sg13g2_buf_2 driving clk misses the row at slow and slow_cold, a sg13g2_buf_4 at slow_cold | extracted core |
| Input-referred noise, a .noise estimate | at most 1.2 mV rms | 0.35 mV (fast) to 0.46 mV (slow) | extracted core, estimate |
| Power at 250 MHz after calibration, typical | at most 300 uW | 219.1, 222.8 uW | transistors, core extracted |
| Offsets of eight held-out words, model against transistors | within 0.3 mV | 0.020, 0.016 mV | SystemVerilog model against the extracted core |
| Offset drift of the calibrated word, 25 C to -40 C and 125 C | reported | 0.48, 0.90 mV | extracted core |
| Calibration time | at most 25 us | 17.94 us | logic bench around the model |
| Logic bench failures, unknown outputs after reset | none | 0, 0 | Icarus |
| Setup and hold slack of the routed logic, slow and fast, 5 % derate | not negative | +0.083 ns, +0.121 ns | OpenROAD flow, routed with no violation |

Open rows and parts are listed in `signoff/pending`, which CI prints, and the run ends SIGNOFF OPEN. The
residual row misses only at fast with sample 2, whose population holds two unresolved instances; at its
measured sigmas 2 % of 200-instance populations lie over 1 mV. The latch-stage offset (1.2 to 2.6 mV by
corner, sixteen copies a sample) is over its 1.5 mV row, and the typ dither floor is missed. The design
review's findings and what closes each are in `doc/design_review.rst`, and the failures met on the way
are in `doc/failures/`.

## Blocks

| Block | File | Ports |
|---|---|---|
| Divider and reference replicas | `circuits/dt_divider.sp` | vrail vref vdiv vcalp vrefn vss |
| Input select | `circuits/dt_input_select.sp` | vdiv vcalp vrefn vref cal inp inn vdd vss |
| Reconfigurable first stage | `circuits/dt_comparator.sp` | inp inn clkc a0 to a7 dip din vdd vss |
| Latch stage and SR latch | `circuits/dt_latch.sp` | dip din clkl outp outn vdd vss |
| Clock buffer | `circuits/dt_clock_buffer.sp` | clk clkc clkl vdd vss |
| Channel top | `circuits/dt_channel.sp` | vrail vref clk cal a0 to a7 done outp outn gclk vdd vss |
| Calibration logic | `rtl/dt_calibration.sv` | clk rst_n outp outn a[7:0] cal done resolved |
| Comparator model, real-number SystemVerilog | `model/dt_comparator_model.sv` | clk a[7:0] outp outn |

The input select has a vref port that the plan's table lacks. It holds the midpoint of the vdiv T-switch
on vref during calibration, so that a rail still at 0 V leaks nothing into inp, and it shorts inp to inn
while cal is high (failure note "Word changes pumped a differential into the inputs").

## Using it

The project needs `signoff`, the sign-off tool installed on this machine, besides ngspice 45 with
d_cosim, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, KLayout with its
Python module, Magic, Netgen and the IHP SG13G2 kit under `PDK_ROOT`. `signoff run` prints one of
SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR as its last line, and only SIGNOFF PASS is signed off.

On a fresh machine, these two commands do all the set-up they need:

```
make trip    # the main job: the whole channel calibrating and tripping, typical corner, two seeds
make test    # the project's own tests
```

`make signoff` runs the whole sign-off of the channel, as CI does after the tests (`.ci/run`). CI ends
with the CPU minutes of the whole run and a table of CPU seconds by configuration and bench, sampled from
`/proc`, and must stay within 200 CPU-minutes so that a 2-core machine finishes within CI's time. CI also
runs `signoff run signoff/dt_comparator.toml` for the drawn core (DRC, LVS, extraction and its integration
row) and `signoff run signoff/dt_crossings.toml` for the word change at the crossings of passives and
transistors. `make layout` writes the core's GDS to `build/layout/`, `make kit-rules` measures the latch-up tie
distance and the wide-line spacing on it, and `make crossings` runs the short benches with the passives and
the transistors at opposite ends of their ranges. `make flow` takes the calibration logic through the kit's
OpenROAD flow to a routed block in `build/flow/` and prints its slack, and `make plots` redraws the
datasheet's plots from the last sign-off run's folders.
