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
          RC sources    ─ vrefn ─►  cal=1  inp=vcalp,        ▲   gate switches    ▲       and SR latch                            │
                                    inn=vrefn, inp=inn      │   drain switches   │                                                │
clk ───► dt_clock_buffer ─ clkc (first stage) ──────────────┘                    │       sg13g2_lgcp_1 (enable = !done) ─ gclk ─────┘
                         └ clkl (latch stage) ───────────────────────────────────┘
```

outp is high when inp is above inn, which is when the rail is above its trip point.

## Results

The comparator core (dt_comparator) is drawn by `layout/dt_comparator.py`, passes the kit's DRC and LVS, and
every bench that uses it simulates its extracted netlist (capacitance only). The other blocks are schematics
with estimated wire loads. The figures below are from the clean-clone CI run of `.ci/run` on commit be30256
(`signoff run signoff/dapple_trip.toml`, the four corners, two mismatch seeds where a row draws mismatch),
unless the last column names another run. That run started the trip ramp 600 ns after the rail was set; the
present deck waits 750 ns. The datasheet (`doc/datasheet.rst`) has the figures by corner.

| Figure | Specification | Result | Source | Run |
|---|---|---|---|---|
| Rail trip-point error after calibration, typical, seeds 1 and 2 | within 4.5 mV | +0.09, +0.21 mV | transistors, core extracted | CI run at be30256 |
| Rail trip-point error, every corner, two seeds each | within 6 mV | -0.60 to +0.79 mV in all eight runs, every run resolved | transistors, core extracted | CI run at be30256 |
| Delay from the clock edge to the SR latch output at 1 mV | at most 1000 ps | 384 ps (fast) to 875 ps (slow_cold) | extracted core | CI run at be30256 |
| Input-referred noise, a .noise estimate | at most 1.2 mV rms | 0.14 mV (fast) to 0.45 mV (slow_cold) | extracted core, estimate | CI run at be30256 |
| Power at 250 MHz after calibration, typical | at most 300 uW | 225.4, 225.5 uW | transistors, core extracted | CI run at be30256 |
| Offsets of eight held-out words against the fitted offset equation | within 0.3 mV | no figure on the extracted core: the agree bench ran past its time-out in both CI runs | extracted core against the fit; the SystemVerilog model is not built | CI runs at be30256 and 99bba03 (timed out) |
| Residual offset sigma after calibration, 200 instances | at most 1 mV | not measured, the model bench is not built | model | none |
| Calibration time | at most 25 us | 17.9 us at COUNT = 64 | RTL in Icarus; the logic bench around the model is not built | `tests/test_rtl.py` |

Open rows and parts are listed in `signoff/pending`, which CI prints. The largest open figure is the latch
stage's offset, 1.9 to 2.7 mV sigma referred to the input against the 1.5 mV line that the calibration's
coverage needs. The design review's findings and what closes each are in `doc/design_review.rst`, and the
failures met on the way are in `doc/failures/`.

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

`make signoff` runs the whole sign-off of the channel, as CI does after the tests (`.ci/run`), which also
runs `signoff run signoff/dt_comparator.toml` for the drawn core (DRC, LVS, extraction and its integration
row). `make layout` writes the core's GDS to `build/layout/`, `make kit-rules` measures the latch-up tie
distance and the wide-line spacing on it, and `make crossings` runs the short benches with the passives and
the transistors at opposite ends of their ranges. `make flow` takes the calibration logic through the kit's
OpenROAD flow to a routed block in `build/flow/` and prints its slack, and `make plots` redraws the
datasheet's plots from the last sign-off run's folders.
