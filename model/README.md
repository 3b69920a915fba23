# galram real-number model

`galram_model.sv` is the macro as the sequencer sees it: the pins `pre_n`, `wl_en`,
`wen`, `ren`, `stby`, `a[3:0]`, `d[15:0]` in and `q[15:0]` out, with real-number
parameters for one corner. It is the macro's timing view. The sequencer's
self-checking bench runs against it in Icarus, and the model bench holds it to the
transistors at every corner.

## Behaviour at the pins

An access starts on the rise of `wl_en`. The macro samples `a`, `d`, `wen`, `ren`,
`pre_n` and `stby` when its delayed wordline enable rises, `T_IN_NS` later, and the
replica timer ends the access.

| case | word `a` | `q` |
|---|---|---|
| write, write margin above 0 | takes `d` | holds |
| write, write margin at or below 0 | the bits that `d` changes go to X | holds |
| read | unchanged | takes the word `access_ns() - T_SEQ_NS` after `wl_en` rises, and holds it until the next read |
| access with `stby` high | X | X |
| `pre_n` low, `wen` and `ren` both high, or either unknown | X on a write | X on a read |
| `wl_en` falls before the replica timer's `done` | X on a write | X on a read |
| unknown `a` | every word X on a write | X on a read |

`q` does not go X between `wl_en` and the new data, because the output latch holds
the old word until the sense amplifiers fire. A write never changes `q`.

## Equations

Access time, from the clock edge to valid `q` (the sequencer's `t_seq` included):

    access = t_seq + t_in + t_en + t_rwl + C_rbl (VDD - V_M) / (k I_cell) + t_rt + t_sa + t_out

The write margin is a plane about its point at the corner's supply with GNDH at
110 mV, and the array's leakage a floor plus an Arrhenius term:

    wm(vdd, gndh)  = WM_REF_MV + WM_PER_VDD (vdd - WM_VDD_REF) + WM_PER_GNDH (gndh - WM_GNDH_REF)
    leakage(T)     = LEAK_FLOOR_UA + LEAK_REF_UA exp(LEAK_EA_EV / k_B (1/T_ref - 1/T))

The functions carry the names of the terms: `t_replica_ns()`, `t_done_ns()`,
`access_ns()`, `write_margin_mv()`, `array_leakage_ua()`. `access_time_ns`,
`write_margin_now_mv` and `leakage_now_ua` hold the figures at the corner.

## Parameters

The defaults are the typical corner (tt, 1.8 V, 27 C). The model bench
(`galram/model.py`) measures every other one at its corner from the block decks
in `benches/`.

| parameter | meaning | from |
|---|---|---|
| `VDD`, `TEMP_C`, `T_SEQ_NS` | the corner | the corner |
| `GNDH` | the regulated cell ground, 0.15 V | the design |
| `T_IN_NS` | `wl_en` at the sequencer's output to `enp`: the matched input buffer and predecoder copy, with 1 kOhm of drive | `model_array.sp` |
| `T_EN_NS` | `enp` to `wled`: the skew stage | `model_array.sp` |
| `T_RWL_NS` | `wled` to `rwl` through VDD/2, loaded by the dummy row and the replica gates | `model_array.sp` |
| `C_RBL_FF` | rbl's capacitance from VDD to V_M, from a known current drawn out of it | `model_array.sp` |
| `V_M` | the timer's first inverter, where its output equals its input | `model_cell.sp` |
| `K_REPLICA` | replica cells on `rwl`, 4 | the design |
| `I_CELL_UA` | one replica cell's read current, the harmonic mean over rbl from V_M to VDD (the mean that gives the same discharge time) | `model_cell.sp` |
| `T_RT_NS` | rbl through V_M to `sae`, rbl falling at k I_cell / C_rbl | `model_sense.sp` |
| `T_SA_NS`, `T_OUT_NS` | `sae` to the output keeper's flip, and on to `q` through VDD/2 into a kit buffer and 20 fF; the slower `q` edge | `model_sense.sp` |
| `WM_*` | write margins of one cell at (VDD, 110 mV), (VDD, 190 mV) and (VDD +- 0.2 V, 110 mV) | `model_cell.sp` |
| `LEAK_*` | the array's leakage from -40 to 125 C, idle, bitlines at VDD | `model_leak.sp` |

## The model bench

`python3 -m galram.model` runs as the `model` bench: the block decks, then the
model in Icarus under `galram_model_read.sv` (a write of a5c3 to word 15 and a read
of it, pins moving `t_seq` after each clock edge), then
`benches/model_reference.sp`, the same write and read on the whole macro driven by
the sequencer in d_cosim. The reference is taken as the burst bench's
`access_ns`. It prints `access_error_pct` (|model - reference| / reference),
`model_access_ns`, `reference_access_ns` and the terms. Two rows read it:
`model_agreement` (the locked 15 %) and `model_access` (the model's access within
the read access limit of 8 ns).

Runs of `signoff sim signoff/galram.toml model --corner C` on 776bcfe (two at a
time, with other designers' runs sharing the machine; the tt run repeated on
09a8866 gave the same figures):

| corner | model (ns) | reference, schematic (ns) | error (%) | run (s) |
|---|---|---|---|---|
| tt | 2.663 | 2.794 | 4.69 | 103 |
| ss_cold | 5.537 | 6.143 | 9.87 | 111 |
| ff_hot | 2.023 | 2.013 | 0.52 | 105 |
| sf_cold | 5.235 | 5.567 | 5.96 | 110 |
| fs_hot | 4.513 | 4.675 | 3.46 | 103 |

About 60 s of each run is the reference deck, of which some 45 s is netlist
expansion; the decoder deck takes 25-31 s.

The model reads low at the slow corners, by 0.6 ns at ss_cold. The replica term
assumes a step on `rwl`, but at ss_cold `rwl` takes about 0.4 ns from VDD/2 to
90 %, and the replica cells discharge rbl while it rises: in the reference, rbl
reaches V_M 0.49 ns after `rwl` passes VDD/2, against 0.08 ns in the equation.
The timer term then sees rbl falling at 10 V/ns in its deck, against 2.4 V/ns in
the macro, which costs another 0.18 ns (ss_cold, from a reference run with the
inner nodes saved, schematic).

## Planted fault

`tests/faults/skew_stage_length.patch` gives the decoder's skew stage a channel
length of 1.5 um instead of 0.5 um. The decoder deck sees it, so the model's
`T_EN_NS` and its access move with the circuit, and `model_access` fails. In the
fault run of `signoff run signoff/galram.toml --only faults -j 2` the model read
9.59 ns at ss_cold, 9.20 ns at sf_cold and 8.09 ns at fs_hot (4.74 ns at tt, 3.90 ns
at ff_hot), while `model_agreement` stayed between 0.2 and 7.1 %. Its five runs
took 300 s two at a time, about 10 core-minutes.

A replica column with k = 1 in place of 4 was tried first. The replica term is
only 0.03-0.08 ns, so the macro slowed by 0.15-0.47 ns and `model_agreement` read
16.9 % at ss_cold but 8.1 % at ff_hot. That catch would rest on the model's own
bias at ss_cold, so it is not used.

## Sweeps

`make sweeps` runs the `sweeps` bench at tt, fs_hot and ff_hot and writes
`docs/sweeps.md`: the write margin over supply and GNDH and the leakage over
temperature, model beside schematic.
