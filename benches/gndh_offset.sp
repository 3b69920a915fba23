galram gndh_offset: static GNDH of the generator alone, both modes (run over mismatch samples)
* the generator with no load but its own 20 pF, run over mismatch samples
.csparam vddc={vdd}
vsup vdda 0 {vdd}
vref vref 0 0.15
vstby stby 0 0
ib ibias 0 0.2u
xgen gndh vref ibias stby vdda 0 galram_gndh
.control
set num_threads=1
op
* gndh - vref in each mode. Its 3-sigma spread is the budget's OTA offset term.
let dgndh_active_mv = 1000*(v(gndh) - v(vref))
print dgndh_active_mv
alter vstby dc = $&vddc
op
let dgndh_standby_mv = 1000*(v(gndh) - v(vref))
print dgndh_standby_mv
.endc
.end
