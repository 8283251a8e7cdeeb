Calibration started before the inputs settled
=============================================

The first trip runs ended with errors of -6.8 mV at the rail. The decisions of each word, read back
from the waveforms, showed the first four words at NNNN and every later word at PPPP. At power-up the
logic's outputs are 0 until its first clock edge, so the operating point has cal low and inp on vdiv at
0 V. When cal rose, inp was shared onto vcalp, which then took about 300 ns (ten times 2 Ru by 1 pF) to
settle. With rst_n held low for only five cycles, the first words were counted on a settling input and
a word from that stretch was kept.

Fix: the trip bench holds rst_n low for 80 cycles, which a power-on reset does anyway, so vcalp and inp
have settled when counting starts. The calibration itself still takes 285 cycles from reset release.
