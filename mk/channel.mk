# The channel: pads (bench/pad.sp), the channel model (bench/channel_model.sp) and its bench `channel`
# (bench/channel.sp with bench/channel_post.py); the C++ tools chan_loss and chan_pulse build and test with meas.
#   make channel         the bench at tt through signoff: loss_db and pulse_error_pct against their rows
#   make plot-channel    the same run, then doc/channel_loss.png from its S21 sweep (tools/plot_channel.py)
.PHONY: channel plot-channel
CHAN_RUN := $(B)/signoff/brafi.sim.channel/spec/channel/tt

channel: meas
	signoff sim signoff/brafi.toml channel --corner tt

plot-channel: channel
	python3 tools/plot_channel.py $(CHAN_RUN)/chan_ac.txt doc/channel_loss.png
