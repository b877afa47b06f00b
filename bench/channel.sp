Brafi channel bench: differential insertion loss at 8 GHz and pulse response against the FFT of S21 (rows channel_loss, channel_pulse)
* The channel alone between 100 ohm differential ports, 50 ohm a side: an ideal source behind 50 ohm per side
* at the near end, 50 ohm per side to ground at the far end. Pads excluded (the row states the channel's own
* loss; bench/pad.sp adds them in the lane). Both analyses are written with wrdata into the run folder and
* measured there by bench/channel_post.py with the C++ tools chan_loss and chan_pulse.
.include $ROOT/bench/channel_model.sp

* ac: 1 V differential open-circuit, so S21 = 2 (v(outp) - v(outn)) / (v(sp) - v(sn)).
* transient: one 1 UI pulse, 1 V differential open-circuit (0.5 V incident), 10 ps 0-100 % edges,
* 62.5 ps between the 50 % points (52.5 ps flat top), starting at 100 ps.
Vp sp 0 dc 0 ac 0.5 pulse(0 0.5 100p 10p 10p 52.5p 1)
Vn sn 0 dc 0 ac -0.5 pulse(0 -0.5 100p 10p 10p 52.5p 1)
Rsp sp inp 50
Rsn sn inn 50
Xch inp inn outp outn channel
Rlp outp 0 50
Rln outn 0 50

.control
* 25 MHz steps to 200 GHz: the phase of the 260 ps channel turns 2.3 degrees a step, the first point lies
* near DC, and the top sets the pulse check's grid (2.5 ps).
ac lin 8000 25meg 200g
let s21 = 2*(v(outp)-v(outn))/(v(sp)-v(sn))
wrdata chan_ac.txt s21
* 4 ns holds the pulse, the 260 ps delay and the tail; steps of 0.25 ps at most.
tran 0.25p 4n 0 0.25p
let vinc = (v(sp)-v(sn))/2
let vout = v(outp)-v(outn)
wrdata chan_tran.txt vinc vout
.endc
.end
