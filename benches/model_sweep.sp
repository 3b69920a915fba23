galram model sweeps: write margin of one cell over supply and GNDH
* Run by galram/sweeps.py, which puts the corner's models and cells ahead of this
* body. The cell is set up as in the wm bench: wordline, blb and supply at vcell,
* sources on gndh, q (the bl side) high; bl falls from vcell at about 1.05 mV/ns
* to vcell - 2.4 V, so every point ends below ground. Each point's run is written
* to sweep_wm_VDD_GNDH.txt (bl, q, qb).
* q is tied to vcell through a switch that opens at 15 ps, so the stored state
* follows each point's supply (an .ic would hold one value for all).

xcell vcell bl vcell vcell gndh 0 galram_cell
vcell vcell 0 1.8
vgndh gndh 0 0.11
vramp ramp 0 pwl(0 0 5n 0 2.29u 2.4)
* bl = vcell - ramp
ebl bl 0 vcell ramp 1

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
