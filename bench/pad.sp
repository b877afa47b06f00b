* pad: pad and ESD capacitance, 200 fF from `a` to ground (specification, "The channel"), one a pin.
* cs scales it. Near end (the Brafi die): the default cs = cfac, the corner's spread of on-chip capacitance.
* Far end (the receiver's die, which no corner of this die changes): instantiate with cs=1, fixed 200 fF.
.subckt pad a cs={cfac}
* pad plus ESD, lumped at the bump
Cpad a 0 {200f*cs}
.ends pad
