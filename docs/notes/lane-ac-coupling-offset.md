# The samplers' clock never crossed zero

What failed: in the first lane run that started from an operating point, the clock at the
samplers (cka) swung between 0 and +318 mV differential and never went negative, so the
latches never toggled properly; the summer outputs showed the same kind of offset.

Cause: the bench's data and clock sources are AC-coupled (100 nF), and the operating point
charged those capacitors to the sources' values at t = 0: the clock pulse's low level
(−0.25 V a side) and the transmitter's first bit (±0.4 V a side). Their mean is 0, so every
cycle after t = 0 carried a DC offset of half the swing.

Fix: the operating point that starts the lane (preop_ic in benches/lane/lane.py) is taken with
the transmitter and the clock sources at 0 V, their mean, so the coupling capacitors hold the
receiver's common mode only.
