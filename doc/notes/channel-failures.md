# Channel: design failures

## 1. The loss squeezed into a 20 ps ladder mismatched it
- Seen: a first ladder of 4 to 8 sections carrying 20 ps (the rest of the delay in the T line), with skin and
  dielectric branches from 0.125 GHz up, needed a negative L0 and C0 to hold 50 ohm at 8 GHz (4 sections), or
  branches whose low-frequency L and C were 3 to 10 times the section's own; the skin and dielectric losses
  alone summed to 6.4 dB where together they gave 8.1 dB, and S11 reached −14.5 dB.
- Cause: loss per unit of delay sets how far L and C must move with frequency (a causal loss of G/(ωC) ≈ 0.6
  moves C by a factor of several over the band). 8 dB in 20 ps is far from any real line's ratio.
- Fix: the ladder carries 60 ps in 10 sections of 6 ps (140 ps stays in the T line), the branches start at
  0.5 GHz (skin) and 1 GHz (dielectric), and L0, C0 are what is left of a 50 ohm section at 8 GHz after the
  branches' own L and C there. Return loss ≥ 22 dB to 8 GHz; the parts now add up (4.35 + 3.63 + 0.09 dB
  against 8.00 dB).

## 2. A 0 ohm resistor reads a wrong loss in .ac
- Seen: the DC resistance set to 0 to split the loss gave 8.09 dB, more than with it (8.00 dB); ngspice warned
  "Value of resistor ... is too small, set to 1e-12".
- Cause: a 1e-12 ohm resistor in series with the ladder's inductors makes the matrix ill-conditioned.
- Fix: split studies set the value to 1e-6 ohm (7.92 dB without the DC resistance); the model keeps 0.1 ohm.

## 3. The stop time given to chan_pulse with a SPICE suffix
- Seen: `chan_pulse chan_ac.txt chan_tran.txt 4n` stopped with "not a stop time: '4n'".
- Cause: the tool reads plain numbers only.
- Fix: kept so (a number with a suffix is refused, not guessed, and cli_chan tests that it is); the post script
  reads the stop time from the deck that ran and converts its suffix.
