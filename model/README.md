# Front-end model

A real-number SystemVerilog model of the analog front end (`cf_model.sv`),
run with the real calibration logic (`rtl/cf_cal.sv`) in Icarus 13
(`iverilog -g2012`). Its parameters come from the transistor block
simulations; the model then gives the calibration result and the chopped gain
in seconds, and carries the logic bench.

## Equations

| stage | model |
|---|---|
| input modulator | u = ±(cal_en ? vtest : vin) on chop_i, plus the amplifier's white noise, σ = en_raw·√(1/(2·dt)) a step |
| resonator (n2) | H(s) = A0·ω0²/(s² + (ω0/Q)·s + ω0²), A0 = gpk/Q: at resonance \|H\| = gpk and n2 lags by 90° |
| tuning | f0(code) = f0_scale·f0_c32·((k0 + code)/(k0 + 32))^α: ITUNE ∝ k0 + code and g ∝ ITUNE^α (α = 1 in weak inversion); k0 and α pass the law through the three f0 points exactly (bisection on k0); where no such law fits (f0 not rising at each step, as with a miswired DAC bit) f0 is linear between the three points; Q and gpk linear in code between codes 0, 32 and 63 |
| followers | fol_gain·n2 |
| demodulator | ±fol_gain·n2 on chop_q (in phase with n2 at lock: non-inverting) |
| LPF (OUT) | lpf_gain·ωl²/(s² + (ωl/Ql)·s + ωl²), against the output reference |
| comparator | AC-coupled: while cal_en, n2 is held at chop_q's falling edge (the end of the comparator's reset); at cmp_clk's rising edge, 25 us later, cmp = (fol_gain·(n2 − n2_held) + cmp_offset_v) > 0, held until the next decision |

Both second-order sections are state-space pairs (value, rate/ω) stepped
every 50 ns by their exact zero-order-hold matrices (e^(A·dt) by series).
The modulators switch on clk edges, which fall on step boundaries, so the
signal path is exact; a step of 12.5 ns changes the gain at lock by 4 parts
per million. At lock the chopped gain is (8/π²)·gpk·fol_gain·lpf_gain (the
paper's section IV-A); a tuning error ε lowers it through both |H| and the
demodulator's phase, about (2Qε)² for small ε.

With f0 below 20 kHz the sample at chop_q's rising edge is negative and
the one held half a period earlier, at chop_q's falling edge, positive, so
their difference is twice the first and cmp = 0 means "f0 low", as `cf_cal`
expects (F0_LOW_LEVEL = 0); a DC at the followers drops out of it.

## Parameter file

Plain text, `name value` a line, `#` starts a comment, SI units. A missing
file, a missing, unknown or repeated key, a field that is not a number or an
extra field stops the run with `$fatal` (exit 1).

| key | meaning |
|---|---|
| f0_c0_hz, f0_c32_hz, f0_c63_hz | resonance of n2 at codes 0, 32, 63 (must rise with code) |
| q_c0, q_c32, q_c63 | quality factor at those codes |
| gpk_c0, gpk_c32, gpk_c63 | peak gain, thermocouple to n2 differential (V/V) |
| fol_gain | followers' gain (V/V) |
| lpf_gain | LPF DC gain, OUT against the output reference per follower output |
| lpf_f0_hz, lpf_q | LPF corner and Q |
| vtest_v | calibration test input (differential, V) |
| cmp_offset_v | comparator's residue at the decision, referred to its inputs (V): cmp = 1 when the change since the reset plus it is positive |
| en_raw_nv | input-referred white noise of the unchopped amplifier at 20 kHz (nV/√Hz), 0 for none |
| temp_c | temperature of the block simulations (reported only) |

`tests/cases/model/params_example.txt` and `params_logic.txt` are made-up
test inputs.

## Running

From the project root, with `model/Makefile.inc` included:

| command | what it does | CPU |
|---|---|---|
| `make model` | compiles `cf_system` into `build/model/cf_system.vvp` | under 1 s |
| `vvp -n build/model/cf_system.vvp +params=FILE` | calibration, then the gain at ±1 mV (10 ms settling and 20 periods each) | 5 s |
| `make logic` (`tclsh model/logic.tcl`) | logic bench and reset test; prints `errors = N` and `x_outputs = N` | 25 to 30 s |
| `make model-test` (`tclsh tests/model_test.tcl`) | short tests of the model | 20 s |

`cf_system` plusargs: `+params=FILE` (required), `+seed=N` (1), `+code=N`
(load the code instead of calibrating), `+f0_scale=S` (1), `+cmp_offset_v=V`
(overrides the file), `+vin_uv=X` (the input after calibration, held at +X
and then -X for the gain; 1000), `+stop_ms=T` (end of the run; lines not
reached by then are not printed), `+step_ns=T` (50, must divide 6.25 us). It
prints `code`, `cal_fail`, `t_cal_ms` (reset release to cal_done), `f0_hz`,
`f0_err_pct`, `gain`, `gain_db`, and `gain_formula` with `gain_err_pct`, the
gain against (8/π²)·gpk·fol_gain·lpf_gain at the final code. With
`+vin_uv=0` it holds zero input instead and prints `out_v` and `n2_rms_v`
(the rms of n2 over the last 9 ms), and no gain.

`logic.tcl` compiles `rtl/` as found in the current directory, so a fault
patch applied to a copy of the tree is what it tests. Its run folder is
`$SIGNOFF_DIR` when set, else `build/model`. A compile or run failure, a
`$fatal` or a missing figure line exits 1; failed checks are counted in
`errors`, not in the exit code.

## Results on the example parameters

| figure | value |
|---|---|
| calibrated code | 31 (f0 at code 32 is exactly 20 kHz; the SAR keeps the highest code judged "f0 low") |
| f0_err_pct | -0.71 (k0 = 130.5, α = 1.163) |
| t_cal_ms | 5.60 |
| gain after calibration | 78.61 (37.91 dB), -2.7% from the locked formula |
| gain, code 32 loaded (f0 = 20 kHz) | 80.856 against (8/π²)·50·0.95·2.1 = 80.854 |

## Benches

`tb_logic.sv` runs the real `cf_cal` with the model (`params_logic.txt`: Q
and gpk moving with the code, 3 mV comparator offset, 60 nV/√Hz, seed 7):
calibrations with 20 kHz placed near codes 2, 8, 20, 32, 45, 55 and 61 must
end within one LSB of the code whose model f0 is closest to 20 kHz, within
8 ms and without cal_fail; 20 kHz beyond either end must give code 0 or 63
with cal_fail; code_load before, during and after a calibration must give
code_in at once with cal_en low and cal_done high, and keep it after
code_load falls (held across a clk edge: the load is stored on clk edges); a
reset during a calibration must bring back code 100000 and a correct result
within 8 ms of the new release. A scripted comparator checks the vote rule (3
or 4 of 4 keep the bit, a 2-2 tie clears it), since a settled resonator gives
four equal decisions.

`tb_reset.sv` drives `cf_cal_cosim` as d_cosim does: every input but rst_n
unknown at time 0, clk starting during reset, the comparator unknown until
after the release. It checks the 12 output pins for X or Z 5598 times, from
3 us (once code_load is known) through a whole calibration. A copy of
`cf_cal` without the reset of its vote counter gives `x_outputs = 1`.

`tests/faults/cal_tie_keeps.patch` counts a 2-2 tie as "f0 low"; with it the
vote case fails and `errors = 1`.

## Where the model is an estimate

- White input noise only: no 1/f, no comparator noise.
- No switching spikes, charge injection or clock coupling, hence no residual
  offset; the only offset is the comparator's residue.
- CMFBs, followers and the LPF are linear at any swing and settle at once.
- g2, g3 and g4 follow the DAC current exactly; the tuning law is fitted to three codes, so a DAC whose steps are not uniform is not seen between them.
- The demodulator runs during calibration too (the chip opens it); OUT is
  read only after 10 ms of settling at each level.

## The model row

`benches/model.tcl` (bench `model` of `signoff/chopfront.toml`) makes the
parameter file at each corner from transistor runs: AC of the whole front
end with the modulators held at codes 0, 32 and 63 (f0 where n2 lags the
thermocouple by 90 degrees, Q from the -3 dB points, peak gain, the
followers' gain, and at code 32 the LPF's DC gain, corner and Q), the
comparator's residue from the cmp_residue deck's circuit (cf_sacomp alone,
the step that flips its decision after a reset, at +-40 mV of DC), and the
test input from cf_refdiv with CAL high. The model then calibrates itself with cf_cal and gives its chopped
gain at +-2 mV. The transistors get the same code loaded and +2 mV from
power-up; their chopped gain is the demodulator's output averaged over 10
periods (0.8 to 1.3 ms) times the LPF's DC gain. It prints model.gain_err_db,
the difference of the two in dB.

| corner | code | model (dB) | transistors (dB) | gain_err_db |
|---|---|---|---|---|
| tt | 32 | 38.102 | 38.104 | 0.003 |
| ss_cold | 49 | 36.900 | 36.773 | 0.127 |
| ff_hot | 22 | 38.998 | 38.672 | 0.327 |

Runs: `signoff sim signoff/chopfront.toml model --corner C`, extracted core,
about 2 CPU-minutes a corner. At ff_hot the model's f0 at code 22 is 0.69%
low, which costs it 0.04 dB; the rest of the 0.33 dB is a difference between
the AC peak gain and the chopped transistors that this bench does not
resolve (the chain bench reads 38.97 dB at ff_hot at code 23).
