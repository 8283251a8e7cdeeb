Over-neutralised latch inputs
=============================

The latch inputs couple lp and ln back into dip and din through their gate-drain capacitance. As the
winning side rises it lifts its own dip, which works against the decision. Cross-coupled dummies, each
with its gate on dip or din and its drain and source on the opposite latch node, give both nodes the same
coupling from lp and ln.

The first dummies were as wide as the inputs (6 um at 0.13 um). The delay bench's gain at commit rose
from 4.8 to 11.6 at typical, but the latch-offset sensitivities of the probe did not move, and the
differential kick on the 1 kOhm sources of the delay bench rose from 0.53 mV to 2.9 mV peak to peak.

Cause: a dummy whose drain and source both sit on the opposite node couples its full channel once
inverted, which is about twice the input's overlap. The excess fed the latch's own decision back into
dip and din, so the first stage became part of the latch after it had decided. That adds nothing to the
decision and puts a decision-dependent kick onto the inputs.

Fix: dummies of half the input width, which match the inputs' overlap once lp or ln has risen. On an
earlier core the kick was 0.65 mV with them and 0.64 mV without, and the present core gives 0.38 mV.
