* Blocks: level mismatch at the pads into the channel and far end
.include setup.spice
.include bench.spice

* channel and far end
Xch padp padn farp farn channel
Xfpp farp pad cs=1
Xfpn farn pad cs=1
Xrx farp farn rx_term

.csparam vddc = {vdd}
.csparam zcode = {zt_code}
.csparam lcode = {lt_code}

.control
compose vod values 0 0 0 0

* set the trims, FFE off (main 64)
let i = 0
while i < 5
  let b = vddc*(floor(zcode/2^i) - 2*floor(zcode/2^(i+1)))
  set ii = "$&i"
  alter vzt$ii dc = $&b
  let i = i + 1
end
let i = 0
while i < 6
  let b = vddc*(floor(lcode/2^i) - 2*floor(lcode/2^(i+1)))
  set ii = "$&i"
  alter vlt$ii dc = $&b
  let i = i + 1
end
alter vmain6 dc = $&vddc

* hold each level on every tap
let lv = 0
while lv < 4
  let mv = vddc*floor(lv/2)
  let mb = vddc - mv
  let lv1 = vddc*(lv - 2*floor(lv/2))
  let lb = vddc - lv1
  alter vmpre dc = $&mv
  alter vmmain dc = $&mv
  alter vmpost dc = $&mv
  alter vmpreb dc = $&mb
  alter vmmainb dc = $&mb
  alter vmpostb dc = $&mb
  alter vlpre dc = $&lv1
  alter vlmain dc = $&lv1
  alter vlpost dc = $&lv1
  alter vlpreb dc = $&lb
  alter vlmainb dc = $&lb
  alter vlpostb dc = $&lb
  op
  let vodl = v(padp) - v(padn)
  let vod[lv] = vodl
  echo "level $&lv: vod $&vodl V at the pads"
  let lv = lv + 1
end

* figures
let ea = vod[1] - vod[0]
let eb = vod[2] - vod[1]
let ec = vod[3] - vod[2]
let emin = ea
if eb < emin
  let emin = eb
end
if ec < emin
  let emin = ec
end
let rlm = emin/((ea + eb + ec)/3)
echo "rlm = $&rlm"
.endc
.end
