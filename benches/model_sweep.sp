galram model sweeps: write margin of one cell over supply and GNDH
* body for galram/sweeps.py, one cell set up as in the wm bench

xcell vcell bl vcell vcell gndh 0 galram_cell
vcell vcell 0 1.8
vgndh gndh 0 0.11
vramp ramp 0 pwl(0 0 5n 0 2.29u 2.4)
* bl = vcell - ramp falls at about 1.05 mV/ns and ends below ground at every point
ebl bl 0 vcell ramp 1

* q is tied to vcell until 15 ps, so the stored state follows each point's
* supply. An .ic would hold one value for all.
vinit_release init_release 0 pwl(0 1 10p 1 20p 0)
.model init_switch sw vt=0.5 vh=0 ron=1 roff=1e15
sinit xcell.q vcell init_release 0 init_switch

.control
set wr_singlescale
set wr_vecnames
foreach supply 1.5 1.65 1.8 1.95
  foreach ground 0.11 0.13 0.15 0.17 0.19
    alter vcell dc=$supply
    alter vgndh dc=$ground
    tran 0.55n 2.29u 0 0.55n
    let bl = v(bl)
    let q = v(xcell.q)
    let qb = v(xcell.qb)
    wrdata sweep_wm_{$supply}_{$ground}.txt bl q qb
    destroy all
  end
end
.endc
.end
