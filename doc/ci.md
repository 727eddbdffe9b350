# CI and simulation settings

CI (`.ci/run`) installs what is missing, calls `make test` and prints the
CPU time of the whole run (user plus system of it and its children) and its
wall time. The budget is 200 CPU-minutes, no run over 30, because a machine
may have 2 cores. `make test` builds everything from source, runs the short
tests of the project's scripts and the kit-rule measurement, then `signoff
run` whole on each configuration in `signoff/`, and prints
`signoff/pending`.

## Model, logic bench and flow

The real-number model (`model/cf_model.sv`) reads like the block diagram:
input modulator, the resonator as a second-order low-pass section whose f0,
Q and peak gain follow the code, followers, demodulator, the LPF's biquad
and the comparator with its offset. It runs with the real `cf_cal` in
Icarus. Its parameters come from transistor AC runs at the same corner
(`benches/model.tcl`), never from a typed table; the model row compares its
chopped gain with the transistors' at the code its own calibration finds
(`model/README.md`). The logic bench (`model/tb_logic.sv`) calibrates the
model from f0 errors across the tuning range and checks the code, the time,
cal_fail at both ends, code_load and a reset during calibration; the reset
test (`model/tb_reset.sv`) drives the inputs as d_cosim does and counts
unknown outputs. `flow/run.tcl` takes cf_cal through the kit's stock
OpenROAD flow and times it at the slow and fast corners (`flow/README.md`).

## Planted faults

Each planted fault is a patch that `signoff run` applies to a copy:

| patch | slip | caught by |
|---|---|---|
| tests/faults/opamp_miller_half.patch | half of the op-amp's Miller capacitor deleted | stab_lpf (36.2 deg at ff_hot; two of the three corners under 45) |
| tests/faults/idac_bit5_on_d4.patch | the DAC's bit-5 switch on the D4 line | model (14.6 / 5.5 / 7.4 dB at tt / ss_cold / ff_hot) |
| tests/faults/cal_tie_keeps.patch | a 2-2 vote tie keeps the bit | logic (errors = 1) |
| tests/faults/chopin_gate_phase.patch | a switch gate drawn on the wrong phase bus | LVS of cf_chopin |


## CPU time

`.ci/run` prints the CPU time of the whole run (user plus system of it and
its children) and its wall time. Budget: 200 CPU-minutes, no run over 30.
A whole run on a fresh clone with 8 cores, with the offset bench's gear
repeat (doc/failures.md 47) and the 0.3 ms power-up, took 11650 s of CPU
(194 CPU-minutes) and 2014 s of wall time, with short scratch runs beside
it. The power-up of the AC benches (search, noise, stab, model) then went
from 0.3 to 0.15 ms (doc/failures.md 48), and the next whole run, alone
on the host, took 11405 s (190 CPU-minutes) and 1942 s of wall time. Runs
of one code have moved by up to 8% with the host's speed, so the margin
under the budget is about one such swing. Nearly all of the time is the whole front end's configuration: the
drawn cells' configurations take under a minute of wall time.

The last CI run on record before this page's present form took 33158 s
of CPU (552 CPU-minutes) and 5704 s of wall time, 2.9 times the run
above on the same benches but four search runs, and failed; the part of
its output on record did not show which check failed. At that ratio the
ripple bench's 16.3 CPU-minutes come to about 47 minutes, over its
30-minute time-out, and the offset bench's gear repeat near its own.
Time-outs are wall-clock, so the configuration sets `patience = 3`,
which multiplies every bench's minutes; the budget stays 200 CPU-minutes
on the host of the figures above, and a slower host reads over it.

The run on the present cells (fresh clone, empty HOME, 8 cores, exit 0)
took 43321 s of CPU (722 CPU-minutes) and 8839 s of wall time on a host
where a calibration run takes 9.1 CPU-minutes against 3.8 to 4.0 above,
loaded by scratch runs beside it for most of it (four chain runs and a
settle run for about 90 minutes, then the nine runs of `make
offset_next`); the
chain's three runs at gear 5e-4 took 5701 to 6050 s of analysis time
each. That host reads far over the budget; the figures above are the
budget's reference.

ngspice's analysis time of each run in the run before (185 CPU-minutes,
without the gear repeat), in CPU-minutes (the benches without a figure
print none; their wall time a run is given):

| bench | a run | runs in CI | in all |
|---|---|---|---|
| chain (23.45 ms, gear, step cap 0.5 us) | 15.9 to 16.5 | 3 | 48.5 |
| offset (trim search, gain estimate, 9.1 ms transient) | 4.9 to 5.3 | 9 (tt and its 8 samples) | 45.4 |
| cal (6.6 ms, gear, step cap 0.5 us) | 3.8 to 4.0 | 8 (ss_cold samples) | 30.8 |
| ripple (quiet run, trap; rippled run, gear at 1e-5, step 0.05 us) | 16.3 | 1 | 16.3 |
| model (AC runs and the transistors' transient) | 0.8 | 3, and 3 more for the planted fault | 4.4 |
| search (power-up, then the successive approximation by alter) | about 0.5 of wall time | 24 (8 samples, three corners) | about 12 |
| stab (power-up of four loops at two codes, then AC) | about 1.1 of wall time | 3, and 3 more for the planted fault | about 7 |
| noise (its own search, then .noise) | about 1.1 of wall time | 3 | about 3.4 |
| cmp_residue (a few clock periods) | 0.01, and about 0.2 of wall time loading the kit | 24 | about 5 |

The wall times were read with the host loaded to 8 runs side by side, so
they overstate CPU time. The flow, the logic benches, the build, the drawn
cells' checks and the unit tests take the rest.

Earlier figures: before the AC-coupled comparator, the calibration bench
and the search bench, the run took 165 CPU-minutes (2369 s of wall
time); before the ripple bench's two runs and the LPF's k = 2.3, 110 to
114. Four runs of one code before the harness change of
doc/failures.md 36 took 172 to 202 CPU-minutes, the host's speed moving the
figure by up to 8%. A shorter offset wait was tried (3.5 ms to the first
window, 0.5 ms after each supply step, `offset --samples 8` at tt, earlier
draw): sample 7 read 14.04 uV against 13.73 and dvos_uv 3.9 to 4.3 uV
against 0.5 to 0.7, because the windows after the steps had not settled
(settle_uv 3.5 uV), so the offset bench keeps 4 ms and 1 ms.


## Simulation settings

`[spice] options = "method=trap reltol=1e-3 rshunt=1e12"`. Compared at tt on
whole runs: trap at reltol 1e-3 against gear at 1e-4 moved the chain's gain by
0.007 dB and left the code, calibration time and power unchanged; the offset
bench read -5.011, -1.728 and -1.620 uV against gear's -4.985, -1.716 and
-1.601 (the architecture's "CI time"). On the extracted core at tt the
offset bench reads -3.32 uV with trap at 1e-3 (-3.27 with the former gain
estimate from the thermocouple, -3.37 with k = 2.2 and that estimate) and read
-3.53 uV with gear at 1e-3 in an earlier run (doc/failures.md 29); its
window's mean moved by 0.02 uV between reltol 1e-3, 1e-4, 1e-5 and 1e-6 in
the ripple study of doc/failures.md 37. Trap stopped once ("timestep too
small" at the thermocouple node) where the input overdrove the amplifier at
ss_cold; the chain bench caps its step at 0.5 us, with which it runs to the
end at every corner (with the earlier harness, a cap of 0.2 us took 1545 to 1661 s of CPU a corner
against 1160 to 1274 s, and read fs_gain_db 35.545 dB at ss_cold against
35.516, the lock 0.23, 0.22 and 0.07% against 0.26, 0.18 and 0.11%, and the
gain within 0.003 dB), and the offset bench ramps each supply step over 50 us.
Where its transient still stops with trap, it runs again with gear and
prints tran_gear = 1 (sample 5 at tt in the CI run with K0 = 105;
doc/failures.md 47). That the chain runs
to the end at ss_cold is not robust: two other forms of the harness stopped
there (doc/failures.md 38); gear at reltol 1e-3 ran one of them at every
corner (`signoff sim signoff/chopfront.toml chain`, extracted core, on a
copy with `.option method=gear`). The chain's full-scale gain at ss_cold
moves with the method: with k = 2.2 it read 35.52 dB with trap at 1e-3,
35.44 with gear at 1e-3 and 35.48 with gear at 1e-4, a margin inside the
methods' difference, so the LPF's gain went to k = 2.3 (doc/failures.md
41), which reads 35.89 dB with trap.
Seven benches in CI set their own method after the configuration's line
(chain, cal, cmp_residue, ref_start, sacomp_tr, selamp_ac and the ripple
bench's rippled run), and the offset bench falls back to gear where trap
stops. The calibration bench runs gear at reltol 1e-3 and the chain gear
at 5e-4, because trap stopped with "timestep too small" at a chopping
edge or in the supply ramp at ss_cold or ff_hot, depending on small
changes of the circuit (doc/failures.md 38, 46), and gear at 1e-3 stopped
the chain at ss_cold on the present cells after its last gain read
(doc/failures.md 50); on the cells before, gear read the function row at
ss_cold about 0.1 dB lower than trap (35.60 against 35.71 dB with a 0.25
us step cap) and cost about a third more. sacomp_tr runs gear at
reltol 1e-4, because trap inverts the latch's regeneration
(doc/failures.md 39); selamp_ac takes its operating points from a 1 ms
transient in gear at 1e-4; the ripple bench's rippled run uses gear at
reltol 1e-5, because the shift it measures is about 15 uV at OUT and the
integration error at 1e-3 or 1e-4 is larger (doc/failures.md 37). The
search bench adds a 10 GOhm shunt on every node, without which the
operating points of distant codes fail at ss_cold (doc/failures.md 44).
xmu (trap's damping) is not used: 0.4 lowered the ring-down Q by about 10%.
rshunt gives the bodies of the extracted poly resistors a DC path.

The extracted core is simulated from `build/pex/` (`make pex`): Magic's
extraction of each drawn cell (`signoff extract` through the cell's own
analog configuration) with parallel fingers merged into one instance with
m = N by `tools/mergefingers.tcl`; nets and capacitances are Magic's. Magic
writes every finger as its own device (459 in cf_selamp against the
schematic's 114), which doubled a run's time.

