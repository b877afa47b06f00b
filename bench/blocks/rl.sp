* Blocks: differential return loss at the pads over the zt codes
.include setup.spice
.include bench.spice
.include rl_codes.spice

* far end on 1 mH: it loads the pads at DC and not in the sweep
Rtp padp tp 50
Ltp tp ctr 1m
Rtn padn tn 50
Ltn tn ctr 1m
Cctr ctr 0 10p

* differential drive of 1 A
Iacp 0 padp dc 0 ac 1
Iacn padn 0 dc 0 ac 1

.csparam vddc = {vdd}
.csparam lcode = {lt_code}
.csparam zfirst = {rl_first}
.csparam zlast = {rl_last}

.control
* set lt, FFE off (main 64)
let i = 0
while i < 6
  let b = vddc*(floor(lcode/2^i) - 2*floor(lcode/2^(i+1)))
  set ii = "$&i"
  alter vlt$ii dc = $&b
  let i = i + 1
end
alter vmain6 dc = $&vddc

* sweep every zt code at levels 0 and 1 (2 and 3 mirror them)
let z = zfirst
while z < zlast + 1
  let i = 0
  while i < 5
    let b = vddc*(floor(z/2^i) - 2*floor(z/2^(i+1)))
    set ii = "$&i"
    alter vzt$ii dc = $&b
    let i = i + 1
  end
  let lv = 0
  while lv < 2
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
    ac dec 10 10meg 8g
    set zz = "$&z"
    set ll = "$&lv"
    wrdata rl_z{$zz}_l{$ll}.txt v(padp,padn)
    destroy
    let lv = lv + 1
  end
  let z = z + 1
end
.endc
.end
