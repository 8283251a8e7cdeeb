* DAPPLE-TRIP input select
.subckt dt_input_select vdiv vcalp vrefn vref cal inp inn vdd vss

* cal buffer
* Two stages, so the cal port sees one small gate and each polarity drives about 0.2 pF of switch gates.
xi1n calb cal vss vss sg13_lv_nmos w=2u l=0.13u
xi1p calb cal vdd vdd sg13_lv_pmos w=4u l=0.13u
xi2n calh calb vss vss sg13_lv_nmos w=2u l=0.13u
xi2p calh calb vdd vdd sg13_lv_pmos w=4u l=0.13u

* Every path is two equal gates in series, so inp and inn see the same source resistance in both modes.
* At ss, 1.08 V and -40 C a gate passing 0.6 V has 0.48 V of NMOS drive and, with its well on vdd,
* 0.48 V of PMOS body bias, and 80u of each still gives 1.9 kOhm a path. Each PMOS well is therefore
* tied to its path midpoint, which sits within a few mV of both terminals in use and above vdiv while
* the rail is off. PMOS 60u (6 x 10u) and NMOS 10u then give 1.45 kOhm a path, with less than half
* the gate area on the divider nodes. The tie also keeps hot junction leakage from the wells out of
* the divider nodes, which moved vdiv by 0.5 mV at 125 C with the wells on vdd.
* Fingers stay at 10u because the PMOS model loses drive above about 15u a finger.

* vdiv to inp while cal is low, as a T-switch
* With cal high the midpoint md sits on vref, so the outer gate leaks from vref and the inner gate
* has no voltage across it, even while the rail and vdiv are still at 0 V.
xa1n vdiv calb md vss sg13_lv_nmos w=10u l=0.13u
xa1p vdiv calh md md sg13_lv_pmos w=60u l=0.13u ng=6
xa2n md calb inp vss sg13_lv_nmos w=10u l=0.13u
xa2p md calh inp md sg13_lv_pmos w=60u l=0.13u ng=6
* midpoint hold, only carries leakage
xsan md calh vref vss sg13_lv_nmos w=2u l=0.13u
xsap md calb vref vdd sg13_lv_pmos w=4u l=0.13u

* vcalp to inp while cal is high
* Built as the vdiv path, midpoint on vref while cal is low, so both modes load inp alike.
xb1n vcalp calh mc vss sg13_lv_nmos w=10u l=0.13u
xb1p vcalp calb mc mc sg13_lv_pmos w=60u l=0.13u ng=6
xb2n mc calh inp vss sg13_lv_nmos w=10u l=0.13u
xb2p mc calb inp mc sg13_lv_pmos w=60u l=0.13u ng=6
xsbn mc calb vref vss sg13_lv_nmos w=2u l=0.13u
xsbp mc calh vref vdd sg13_lv_pmos w=4u l=0.13u

* always-on drive for the vrefn path
* The kick of every decision couples through the channel of each on gate into its gate node. calb
* and calh come from small inverters and follow part of it, so gates on ideal rails would make the
* vrefn path stiffer than the other and the two pins would move apart for the first 100 ps of each
* integration. onh and onl are built as calb and calh, with the same drivers and the same gates.
xo1n onl vdd vss vss sg13_lv_nmos w=2u l=0.13u
xo1p onl vdd vdd vdd sg13_lv_pmos w=4u l=0.13u
xo2n onh vss vss vss sg13_lv_nmos w=2u l=0.13u
xo2p onh vss vdd vdd sg13_lv_pmos w=4u l=0.13u

* vrefn to inn, always on
xc1n vrefn onh mn vss sg13_lv_nmos w=10u l=0.13u
xc1p vrefn onl mn mn sg13_lv_pmos w=60u l=0.13u ng=6
xc2n mn onh inn vss sg13_lv_nmos w=10u l=0.13u
xc2p mn onl inn mn sg13_lv_pmos w=60u l=0.13u ng=6

* off dummies
* xscn and xscp copy the midpoint hold of the other paths. xdn and xdp copy the off inner gate that
* inp always carries, well on the far side as there, so inn gets the same capacitance and leakage.
xscn mn onl vref vss sg13_lv_nmos w=2u l=0.13u
xscp mn onh vref vdd sg13_lv_pmos w=4u l=0.13u
xdn inn onl vref vss sg13_lv_nmos w=10u l=0.13u
xdp inn onh vref vref sg13_lv_pmos w=60u l=0.13u ng=6

* gate loads that calb and calh carry besides their own path
* onh gets the other off PMOS gates and the on hold gate of calb and the next inverter's input,
* onl the other off NMOS gates and the on hold gate of calh. xlhs and xlls copy the short, whose
* terminals move with both pins. The others sit on vref.
xlhs inp onh inn vdd sg13_lv_pmos w=60u l=0.13u ng=6
xlh1 vref onh vref vref sg13_lv_pmos w=60u l=0.13u ng=6
xlh2 vref onh vref vss sg13_lv_nmos w=2u l=0.13u
xlh3n onhd onh vss vss sg13_lv_nmos w=2u l=0.13u
xlh3p onhd onh vdd vdd sg13_lv_pmos w=4u l=0.13u
xlls inp onl inn vss sg13_lv_nmos w=10u l=0.13u
xll1 vref onl vref vss sg13_lv_nmos w=10u l=0.13u
xll2 vref onl vref vdd sg13_lv_pmos w=4u l=0.13u

* inputs shorted while cal is high
* Every word change moves switch charge from one input to the other, and the 23 kOhm sources
* would hold that as a differential of several mV for the whole calibration. The short keeps the
* comparator's own offset as the only differential that the counts see.
xeqn inp calh inn vss sg13_lv_nmos w=10u l=0.13u
xeqp inp calb inn vdd sg13_lv_pmos w=60u l=0.13u ng=6

* differential filter at the pins, 0.4 pF
* It holds inp - inn while each decision's kick is still being drawn from the two sources, which
* answer at different speeds because vdiv hangs on the rail through its compensation capacitor.
* Two halves with their plates swapped give each pin the same bottom-plate load.
xcd1 inp inn cap_cmim w=11.6u l=11.6u
xcd2 inn inp cap_cmim w=11.6u l=11.6u
.ends
