galram sa_offset: input-referred offset of the sense amplifiers, by bisection
* the block alone, all 16 columns searched at once by alter and tran, no reset

.param rread=3.7k
.param tfall=0.2n
.param tsae=1.0n
.param tresolve=1.5n

* One bitline, the read path and the line's load. rread stands for the selected
* cell's pass gate and pull-down in their linear region (2.5 and 1.2 kOhm at tt)
* on both lines, so the search adds no asymmetry of its own. The load is the
* column's, its 16 off pass gates lumped into one device, the precharge pfet
* and write driver (off) and 10 fF of wire.
.subckt bitline source line vdd vss
rread source line {rread}
xpass line vss vdd vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=22.7 ps=22.7
xpre line vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrv line vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cwire line vss 10f
.ends bitline

vvdd vdd 0 {vdd}

* sae from a kit buffer, about the timer's last stage; the sae line along the
* amplifiers is the block's own
vsaein saein 0 pulse(0 {vdd} {tsae} 0.2n 0.2n 10n 20n)
rsaein saein saebuf 1k
xsaedrv saebuf 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8

xsa sae
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 galram_sa

* bitline sources, both at vdd until the search moves one
vbl0 sbl0 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb0 sblb0 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vbl1 sbl1 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb1 sblb1 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vbl2 sbl2 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb2 sblb2 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vbl3 sbl3 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb3 sblb3 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vbl4 sbl4 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb4 sblb4 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vbl5 sbl5 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb5 sblb5 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vbl6 sbl6 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb6 sblb6 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vbl7 sbl7 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb7 sblb7 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vbl8 sbl8 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb8 sblb8 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vbl9 sbl9 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb9 sblb9 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vbl10 sbl10 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb10 sblb10 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vbl11 sbl11 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb11 sblb11 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vbl12 sbl12 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb12 sblb12 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vbl13 sbl13 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb13 sblb13 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vbl14 sbl14 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb14 sblb14 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vbl15 sbl15 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)
vblb15 sblb15 0 pulse({vdd} {vdd} 0.1n {tfall} {tfall} 20n 40n)

xbl0 sbl0 bl0 vdd 0 bitline
xblb0 sblb0 blb0 vdd 0 bitline
xbl1 sbl1 bl1 vdd 0 bitline
xblb1 sblb1 blb1 vdd 0 bitline
xbl2 sbl2 bl2 vdd 0 bitline
xblb2 sblb2 blb2 vdd 0 bitline
xbl3 sbl3 bl3 vdd 0 bitline
xblb3 sblb3 blb3 vdd 0 bitline
xbl4 sbl4 bl4 vdd 0 bitline
xblb4 sblb4 blb4 vdd 0 bitline
xbl5 sbl5 bl5 vdd 0 bitline
xblb5 sblb5 blb5 vdd 0 bitline
xbl6 sbl6 bl6 vdd 0 bitline
xblb6 sblb6 blb6 vdd 0 bitline
xbl7 sbl7 bl7 vdd 0 bitline
xblb7 sblb7 blb7 vdd 0 bitline
xbl8 sbl8 bl8 vdd 0 bitline
xblb8 sblb8 blb8 vdd 0 bitline
xbl9 sbl9 bl9 vdd 0 bitline
xblb9 sblb9 blb9 vdd 0 bitline
xbl10 sbl10 bl10 vdd 0 bitline
xblb10 sblb10 blb10 vdd 0 bitline
xbl11 sbl11 bl11 vdd 0 bitline
xblb11 sblb11 blb11 vdd 0 bitline
xbl12 sbl12 bl12 vdd 0 bitline
xblb12 sblb12 blb12 vdd 0 bitline
xbl13 sbl13 bl13 vdd 0 bitline
xblb13 sblb13 blb13 vdd 0 bitline
xbl14 sbl14 bl14 vdd 0 bitline
xblb14 sblb14 blb14 vdd 0 bitline
xbl15 sbl15 bl15 vdd 0 bitline
xblb15 sblb15 blb15 vdd 0 bitline

* q loads: a kit buffer input and 20 fF
xqb0 q0 0 0 vdd vdd qo0 sky130_fd_sc_hd__buf_1
cq0 q0 0 20f
xqb1 q1 0 0 vdd vdd qo1 sky130_fd_sc_hd__buf_1
cq1 q1 0 20f
xqb2 q2 0 0 vdd vdd qo2 sky130_fd_sc_hd__buf_1
cq2 q2 0 20f
xqb3 q3 0 0 vdd vdd qo3 sky130_fd_sc_hd__buf_1
cq3 q3 0 20f
xqb4 q4 0 0 vdd vdd qo4 sky130_fd_sc_hd__buf_1
cq4 q4 0 20f
xqb5 q5 0 0 vdd vdd qo5 sky130_fd_sc_hd__buf_1
cq5 q5 0 20f
xqb6 q6 0 0 vdd vdd qo6 sky130_fd_sc_hd__buf_1
cq6 q6 0 20f
xqb7 q7 0 0 vdd vdd qo7 sky130_fd_sc_hd__buf_1
cq7 q7 0 20f
xqb8 q8 0 0 vdd vdd qo8 sky130_fd_sc_hd__buf_1
cq8 q8 0 20f
xqb9 q9 0 0 vdd vdd qo9 sky130_fd_sc_hd__buf_1
cq9 q9 0 20f
xqb10 q10 0 0 vdd vdd qo10 sky130_fd_sc_hd__buf_1
cq10 q10 0 20f
xqb11 q11 0 0 vdd vdd qo11 sky130_fd_sc_hd__buf_1
cq11 q11 0 20f
xqb12 q12 0 0 vdd vdd qo12 sky130_fd_sc_hd__buf_1
cq12 q12 0 20f
xqb13 q13 0 0 vdd vdd qo13 sky130_fd_sc_hd__buf_1
cq13 q13 0 20f
xqb14 q14 0 0 vdd vdd qo14 sky130_fd_sc_hd__buf_1
cq14 q14 0 20f
xqb15 q15 0 0 vdd vdd qo15 sky130_fd_sc_hd__buf_1
cq15 q15 0 20f

.csparam vddc={vdd}
.csparam tfallc={tfall}
.csparam tstrobe={tsae + tresolve}

.control
save v(sae)
save v(bl0) v(blb0) v(xsa.xs0.sn) v(xsa.xs0.snb)
save v(bl1) v(blb1) v(xsa.xs1.sn) v(xsa.xs1.snb)
save v(bl2) v(blb2) v(xsa.xs2.sn) v(xsa.xs2.snb)
save v(bl3) v(blb3) v(xsa.xs3.sn) v(xsa.xs3.snb)
save v(bl4) v(blb4) v(xsa.xs4.sn) v(xsa.xs4.snb)
save v(bl5) v(blb5) v(xsa.xs5.sn) v(xsa.xs5.snb)
save v(bl6) v(blb6) v(xsa.xs6.sn) v(xsa.xs6.snb)
save v(bl7) v(blb7) v(xsa.xs7.sn) v(xsa.xs7.snb)
save v(bl8) v(blb8) v(xsa.xs8.sn) v(xsa.xs8.snb)
save v(bl9) v(blb9) v(xsa.xs9.sn) v(xsa.xs9.snb)
save v(bl10) v(blb10) v(xsa.xs10.sn) v(xsa.xs10.snb)
save v(bl11) v(blb11) v(xsa.xs11.sn) v(xsa.xs11.snb)
save v(bl12) v(blb12) v(xsa.xs12.sn) v(xsa.xs12.snb)
save v(bl13) v(blb13) v(xsa.xs13.sn) v(xsa.xs13.snb)
save v(bl14) v(blb14) v(xsa.xs14.sn) v(xsa.xs14.snb)
save v(bl15) v(blb15) v(xsa.xs15.sn) v(xsa.xs15.snb)

* bisection over +-100 mV in 8 steps (0.8 mV)
* Each run keeps its mismatch draw through the search. A column reads 1 when
* v(bl) - v(blb), as the sources set it, is above its offset.
let range = 0.1
let steps = 8
let low = vector(16) * 0 - range
let high = vector(16) * 0 + range
let split = vector(16)
let settle = vector(16) * 0
let unresolved = vector(16) * 0
let half = vddc / 2

repeat $&steps
  let split = (low + high) / 2
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let vbl = vddc - (split[$c] lt 0) * abs(split[$c])
    let vblb = vddc - (split[$c] gt 0) * split[$c]
    alter vbl$c pulse = [ $&vddc $&vbl 0.1n $&tfallc $&tfallc 20n 40n ]
    alter vblb$c pulse = [ $&vddc $&vblb 0.1n $&tfallc $&tfallc 20n 40n ]
  end
  tran 20p $&tstrobe

  * Decide from the latch nodes, not from q: near balance the latch regenerates
  * slowly at the cold corners (its nodes sit near both thresholds), and its
  * sign is settled long before q moves. A 4 ns strobe gave the same offsets.
  let last = length(time) - 1
  * each latch by its full name, which signoff renames on the extraction
  let latch = vector(16)
  let latch[0] = v(xsa.xs0.sn)[last] - v(xsa.xs0.snb)[last]
  let latch[1] = v(xsa.xs1.sn)[last] - v(xsa.xs1.snb)[last]
  let latch[2] = v(xsa.xs2.sn)[last] - v(xsa.xs2.snb)[last]
  let latch[3] = v(xsa.xs3.sn)[last] - v(xsa.xs3.snb)[last]
  let latch[4] = v(xsa.xs4.sn)[last] - v(xsa.xs4.snb)[last]
  let latch[5] = v(xsa.xs5.sn)[last] - v(xsa.xs5.snb)[last]
  let latch[6] = v(xsa.xs6.sn)[last] - v(xsa.xs6.snb)[last]
  let latch[7] = v(xsa.xs7.sn)[last] - v(xsa.xs7.snb)[last]
  let latch[8] = v(xsa.xs8.sn)[last] - v(xsa.xs8.snb)[last]
  let latch[9] = v(xsa.xs9.sn)[last] - v(xsa.xs9.snb)[last]
  let latch[10] = v(xsa.xs10.sn)[last] - v(xsa.xs10.snb)[last]
  let latch[11] = v(xsa.xs11.sn)[last] - v(xsa.xs11.snb)[last]
  let latch[12] = v(xsa.xs12.sn)[last] - v(xsa.xs12.snb)[last]
  let latch[13] = v(xsa.xs13.sn)[last] - v(xsa.xs13.snb)[last]
  let latch[14] = v(xsa.xs14.sn)[last] - v(xsa.xs14.snb)[last]
  let latch[15] = v(xsa.xs15.sn)[last] - v(xsa.xs15.snb)[last]
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let diff = latch[$c]
    if abs(diff) lt half
      let unresolved[$c] = unresolved[$c] + 1
    end
    if diff gt 0
      let high[$c] = split[$c]
    else
      let low[$c] = split[$c]
    end
  end

  * split at the first point past sae's rise through vdd/2
  let fired = v(sae) gt half
  let at = length(time) - floor(mean(fired) * length(time) + 0.5)
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let error = v(bl$c)[at] - v(blb$c)[at] - split[$c]
    if abs(error) gt settle[$c]
      let settle[$c] = abs(error)
    end
  end
  setplot const
  destroy all
end

let offsets = (low + high) / 2
print offsets
if vecmax(high) ge range
  echo "error: a column still reads 0 at a split of +$&range V: its offset is beyond the search"
  quit 1
end
if vecmin(low) le 0 - range
  echo "error: a column still reads 1 at a split of -$&range V: its offset is beyond the search"
  quit 1
end
* offset_mv is column 0's, offset_rms_mv and offset_worst_mv cover all 16.
* settle_mv is the largest split error at sae's rise, and unresolved counts
* decisions still within vdd/2 at the strobe (taken by sign all the same).
let offset_mv = 1000 * offsets[0]
let offset_rms_mv = 1000 * sqrt(mean(offsets * offsets))
let offset_worst_mv = 1000 * vecmax(abs(offsets))
let settle_mv = 1000 * vecmax(settle)
let unresolved = floor(16 * mean(unresolved) + 0.5)
print offset_mv
print offset_rms_mv
print offset_worst_mv
print settle_mv
print unresolved
.endc
.end
