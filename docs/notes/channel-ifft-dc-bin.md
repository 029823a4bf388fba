# channel: the IFFT took a wrong DC value

What failed: the first inverse FFT of Sdd21 set the DC bin to Re Sdd21(20 MHz) = 0.876,
while the channel's DC Sdd21 is 100/105 = 0.952 (5 ohm a side) and |Sdd21(20 MHz)| is 0.92:
the 2 ns delay already turns the phase by 17 degrees at 20 MHz. It moved the reference pulse
by a constant 1.5e-4 V (0.04 % of the peak), small but wrong.
Fix: the .ac deck runs a 1 Hz point first and `channel/pulse.py` uses it as the DC value;
the .tran and IFFT peaks now agree to 0.003 %.
