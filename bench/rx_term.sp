* rx_term: the far-end termination of the lane bench, 50 ohm per side to a centre node decoupled by 10 pF
* (architecture.md, "Blocks", bench side). Off-chip: fixed resistors, no corner spread.
.subckt rx_term inp inn
Rtp inp ctr 50
Rtn inn ctr 50
Cctr ctr 0 10p
.ends rx_term
