* bench sources of the cal decks: supply, IREF, codes, ztm and the main tap's lines
Vdd   vdd 0 {vdd}
Iicgm 0 icgm 100u
Ricgm icgm 0 100k
Cicgm icgm 0 1p
Vzt0  zt0 0 {vdd*(floor(zc/1)-2*floor(zc/2))}
Vzt1  zt1 0 {vdd*(floor(zc/2)-2*floor(zc/4))}
Vzt2  zt2 0 {vdd*(floor(zc/4)-2*floor(zc/8))}
Vzt3  zt3 0 {vdd*(floor(zc/8)-2*floor(zc/16))}
Vzt4  zt4 0 {vdd*(floor(zc/16)-2*floor(zc/32))}
* ztm low (the loop runs); the main tap's lines at static level lv (m = lv >> 1, l = lv & 1)
Vztm  ztm 0 0
Vmm   mmain  0 {vdd*floor(lv/2)}
Vmmb  mmainb 0 {vdd*(1-floor(lv/2))}
Vlm   lmain  0 {vdd*(lv-2*floor(lv/2))}
Vlmb  lmainb 0 {vdd*(1-lv+2*floor(lv/2))}
