# tomtit-rail

tomtit-rail is a capless 1.2 V core regulator for a microcontroller on IHP
SG13G2. A PMOS pass device runs from VIN (2.7 V to 3.6 V) into 1 nF of
on-chip cap_cmim and a 50 uA to 5 mA load. Its gate is held by a diode
replica of the pass device and driven by a flipped voltage follower, and a
feedforward amplifier adds the small extra gate ripple that cancels the pass
device's drain conductance, so VIN ripple near 1 MHz is rejected where a
plain loop has run out of gain. The error amplifier's offset is nulled at
every power-up by a 5-bit trim in its folded branches, set by a
successive-approximation search that reads the amplifier through a
StrongARM comparator. The trim's unit current is V_BE of a pnp across
rppd, so that one code moves the input by about 0.8 mV from -40 C to
105 C and a code found cold still holds hot.

## 1. Block diagram

The blocks meet at the pass gate (PG) as drawn below. Each block is one
hand-written SPICE subcircuit in `analog/`; the logic is
`rtl/sar_cal.sv`.

```
 VIN ───┬──────────┬──────────────┬────────────────┬────────────┐
        │          │              │                │            │
      bias       ffa ──iff──►  ┌──┴───────────┐  pass (1:10) ◄──┤
    (BIAS_OK)      ▲ AC        │ sum_drv      │ PG              │
        │          └── VIN     │ replica  casc├──► gate         │
 VREF ─►ea◄── VFB ─────────┐   │ diode    Mc  │    │            │
   ▲   │ eo ──[iso]──► eo_s├──►│ gate    src ─┼────┼── VOUT ────┤
   │   └─ mir              │   └──────────────┘    │  divider  cmim 1 nF
 trim_dac  │  ┌ comparator ┘                       └─ VFB ─────► ea
   ▲       └──┤ (eo vs mir) ── ls_down ──► CMP                  load
   │          └─ STROBE_H ◄── ls_up ◄── STROBE
 TRIM[4:0] ◄─── sar_cal (VAON domain, CLK 1 MHz, EN) ──► CAL EQ STROBE SSREL READY
 softstart ──► ea soft-start input
```

## 2. Pins

The IP's pins are listed below. Logic-level pins swing between VSS and
VAON.

| Pin | Dir | Range | Function |
|---|---|---|---|
| VIN | supply | 2.7 to 3.6 V | regulator supply |
| VAON | supply | 1.08 to 1.32 V | always-on logic supply |
| VSS | ground | 0 | |
| VREF | in | 0.6 V | reference, from a source impedance of 10 kOhm |
| CLK | in | VAON | 1 MHz calibration clock |
| EN | in | VAON | enable, asynchronous, active high |
| VOUT | out | 1.2 V | 50 uA to 5 mA, with 1 nF cap_cmim |
| READY | out | VAON | high 25 us after EN, once calibrated and the soft start is over |
| TRIM[4:0] | out | VAON | trim code, for test |

## 3. Results

The figures below come from one `make test` (own tests, then
`signoff run signoff/tomtit_rail.toml`) at commit 6fe965b, on the
schematic (kind models); no block is drawn yet, so every figure is a
schematic figure. That run ended SIGNOFF FAIL because of a parser gap in
the gate-stress scan, which was mended afterwards; the gate-stress
figures come from `signoff sim` after the mend. Rows marked pending are
listed in `signoff/pending` with their reason.

| Row | Limit | tt_3v3_27C | ss_2v7_m40C | ff_3v6_105C |
|---|---|---|---|---|
| psr_1meg (dB) | >= 30 (stretch 40) | 40.95 | 45.93 | 38.58 |
| psr_10k (dB) | >= 50 | 71.32 | 69.93 | 67.73 |
| pm_50u (deg) | >= 45 | 72.87 | 76.47 | 71.57 (run void, pending) |
| pm_5m (deg) | >= 45 | 89.64 | 89.93 | no operating point (pending) |
| undershoot (mV) | <= 100 | 84.6 | 71.3 | 107.3 (pending) |
| cal_error_corners (mV) | <= 8 | 0.87 | 0.76 | 0.99 |
| cal_error, 30 samples, worst / mean (mV) | <= 8 (stretch 4) | 1.80 / 0.62 (28 ran) | 1.36 / 0.46 (20 ran) | 2.12 / 0.64 |
| cal_error_before, 30 samples, worst (mV) | printed | 8.69 | 8.45 | 8.74 |
| startup (us) | <= 30 | 21.67 | 23.90 | 21.14 |
| function_tt / function (mV) | <= 12 / 24 | 0.89 | 0.80 | 0.99 |
| iq (uA) | <= 150 at tt | 105.8 | | |
| bias_start (us) | <= 5 | 0.19 | 0.23 | 0.47 |

The project's own rows are listed below, from the same run.

| Row | Limit | tt_3v3_27C | ss_2v7_m40C | ff_3v6_105C |
|---|---|---|---|---|
| ready_vout (mV) | <= 12 | 0.84 | 0.73 | 0.94 |
| ready_time (us) | <= 30 | 27.5 | 28.5 | 27.5 |
| undershoot_hot_low_vin, 2.7 V and 105 C (mV) | <= 100 | | 111.6 (pending) | 110.9 (pending) |
| overload_peak at 50 uA / 1 mA / 5 mA (V) | <= 1.32 | 1.71 / 1.72 / 1.72 | 1.65 / 1.65 / 1.60 | 1.75 / 1.76 / 1.77 (all pending) |
| trim_lsb at -40 / 27 / 105 C (mV) | <= 0.9 | 0.79 / 0.82 / 0.81 | 0.82 / 1.06 / 0.82 | 0.79 / 0.82 / 0.82 |
| trim_range_low / high, worst (mV) | >= 11 | | | 12.59 / 11.80 |
| cal_error_other_temp, 30 samples, worst (mV) | <= 8 | 2.13 | 2.08 | 1.55 |
| cal_code_error (codes) | <= 1 | 1 | 0 | 1 |
| cal_op_newton (points) | 0 | 0 | 0 | 0 |
| psr_1meg_mismatch, 30 samples, worst (dB) | >= 30 | 40.22 (29 ran, pending) | | |
| gate_stress_hv at 3.6 V (V) | <= 3.3 | 3.21 | | 3.40 (pending) |
| gate_stress_vaon_off at 3.6 V (V) | <= 3.3 | 3.21 | | 3.38 (pending) |
| gate_stress_lv at 3.6 V (V) | <= 1.65 | 1.20 | | 1.32 |

The model, logic-bench and flow rows are not built. Known issues, each
in `signoff/pending`: the operating point of the whole core is fragile
at -40 C and at 2.7 V (the bias block's triode gate stack lacks headroom
there), which voids the loop bench at ff_3v6_105C at 5 mA, 12 of 90 cal
mismatch runs and one psr mismatch sample, and blocks the larger Ib
that would meet the undershoot hot; VOUT overshoots after an overload
is released; the trim step read at ss_2v7_m40C and 27 C comes from a
fallback point; two EA switches hold more than 3.3 V gate to source at
ff_3v6_105C with EN low or VAON absent. No block is drawn yet, and the
crossings of `make crossings` have not been run on these circuits.

## 4. Tools and set-up

The project needs the machine's EDA tools on PATH: `signoff` (the sign-off
command), ngspice, Yosys with read_slang, Icarus Verilog, Tcl 8.6 and GNU
make, and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` judges every
figure against the locked limits of the specification; the last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off.

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | synthesises the logic to the kit's standard cells and runs the whole regulator at tt_3v3_27C, printing its figures |
| `make test` | the project's own tests (measurement scripts, gate-stress scan, cal bench, netlist pin order, Icarus bench of the logic), then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs what is missing and runs `make test`. Two more
targets make records that are too long for CI, with the configuration
`benches/records.toml`:

| Command | What it does |
|---|---|
| `make power-up` | the whole circuit powered up with VIN ramped over 20 us and EN high, and with VAON and EN arriving after VIN (about 19 minutes each) |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges |

## 5. Files

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a block; `ldo_core.sp` and `tomtit_rail.sp` are the levels above |
| `rtl/` | calibration and sequencing logic |
| `benches/` | ngspice testbenches, the command benches `cal.tcl` and `gate_stress.tcl`, and `records.toml` for runs kept out of CI |
| `benches/lib/` | Tcl helpers of the benches: figures, waveforms, netlist flattening, ngspice runs |
| `scripts/`, `mk/` | synthesis and netlisting |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | own tests; `tests/cases/` holds their inputs, `tests/lib/` their shared checks |
| `doc/` | design review and design notes |
