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
`rtl/sar_cal.sv`. ea, trim_dac, ffa and sum_drv are also drawn, each by
one Magic Tcl script in `layout/`, and every bench simulates their
extracted netlists.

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

Every figure below is a schematic figure (kind models); no block is drawn
yet. The figures come from `signoff sim` runs of single benches at the
three corners, each named in the source column by the commit whose
circuits it ran; the full CI run's verdict is in the closing record of
this work. Rows marked pending are listed in `signoff/pending` with their
reason.

| Row | Limit | tt_3v3_27C | ss_2v7_m40C | ff_3v6_105C | Source |
|---|---|---|---|---|---|
| psr_1meg (dB) | >= 30 (stretch 40) | 42.03 | 48.88 | 39.31 | psr, f4137a2 |
| psr_10k (dB) | >= 50 | 71.45 | 71.49 | 68.10 | psr, f4137a2 |
| pm_50u (deg) | >= 45 | 70.21 | 74.03 | 72.25 | loop, f4137a2 |
| pm_5m (deg) | >= 45 | 89.27 | 89.59 | 89.13 | loop, f4137a2 |
| undershoot (mV) | <= 100 | 72.6 | 61.7 | 90.3 | load_step, 1410fac |
| cal_error_corners (mV) | <= 8 | 0.87 | 0.74 | 0.96 | cal, f4137a2 |
| cal_error, 30 samples, worst / mean (mV) | <= 8 (stretch 4) | 1.03 / 0.46 | 1.20 / 0.46 | 1.61 / 0.55 | cal, 1410fac |
| cal_error_before, 30 samples, worst / mean (mV) | printed | 11.22 / 4.39 | 10.93 / 4.21 | 11.37 / 4.51 | cal, 1410fac |
| startup (us) | <= 30 | 21.70 | 23.66 | 21.05 | system, fa0e90c |
| function_tt / function (mV) | <= 12 / 24 | 0.88 | 0.76 | 0.97 | system, fa0e90c |
| iq (uA) | <= 150 at tt | 147.9 | (131.8) | (159.7) | system, fa0e90c |
| bias_start (us) | <= 5 | 0.25 | 0.24 | 0.32 | bias_start, 74254ae |

iq is judged at typical only; the other two corners are printed for
information. The project's own rows are listed below.

| Row | Limit | tt_3v3_27C | ss_2v7_m40C | ff_3v6_105C | Source |
|---|---|---|---|---|---|
| ready_vout (mV) | <= 12 | 0.84 | 0.71 | 0.92 | system, fa0e90c |
| ready_time (us) | <= 30 | 27.5 | 28.5 | 27.5 | system, fa0e90c |
| undershoot_hot_low_vin, 2.7 V and 105 C (mV) | <= 100 | (95.2) | 96.1 | 94.5 | load_step, 1410fac |
| overload_peak at 50 uA / 1 mA / 5 mA (V) | <= 1.32 | 1.199 / 1.199 / 1.199 | 1.199 / 1.199 / 1.199 | 1.199 / 1.199 / 1.199 | overload, 1410fac |
| trim_lsb at -40 / 27 / 105 C (mV) | <= 0.9 | 0.79 / 0.82 / 0.80 | 0.81 / 0.83 / 0.81 | 0.79 / 0.82 / 0.81 | trim_lsb, f4137a2 |
| trim_range_low / high, worst (mV) | >= 11 | 12.63 / 11.85 | 12.92 / 12.11 | 12.60 / 11.82 | trim_lsb, f4137a2 |
| cal_error_other_temp, 30 samples, worst / mean (mV) | <= 8 | 1.51 / 0.68 | 1.83 / 0.80 | 1.95 / 0.55 | cal, 1410fac |
| cal_code_error (codes) | <= 1 | 1 | 0 | 1 | cal, f4137a2 |
| cal_op_newton, psr_op_newton, loop_op_newton | 0 | 0 | 0 | 0 | cal, psr, loop, f4137a2 |
| psr_1meg_mismatch, 30 samples, worst / mean (dB) | >= 30 | 40.89 / 42.27 | | | psr, fa0e90c |
| bias_gate_headroom, worst of -40 / 27 / 105 C (V) | >= 0.3 | 1.14 | 0.46 | 1.52 | bias_op, 74254ae |
| gate_stress_hv / vaon_off at 3.6 V (V) | <= 3.3 | 2.90 / 2.90 | | 3.04 / 3.04 | gate_stress, f4137a2 |
| gate_stress_lv at 3.6 V (V) | <= 1.65 | 1.20 | | 1.32 | gate_stress, f4137a2 |

The model, logic-bench and flow rows are not built, no block is drawn,
and no fault is planted yet; each is in `signoff/pending`. The FFA adds
only 1 to 2 dB of rejection at 1 MHz (design review R22), so psr_1meg at
ff_3v6_105C misses its stretch aim of 40 dB.

## 4. Tools and set-up

The project needs the machine's EDA tools on PATH: `signoff` (the sign-off
command), ngspice, Yosys with read_slang, Icarus Verilog, Magic, KLayout,
Tcl 8.6 and GNU make, and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` judges every
figure against the locked limits of the specification; the last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off.

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | synthesises the logic to the kit's standard cells and runs the whole regulator at tt_3v3_27C, printing its figures |
| `make layout` | draws ea, trim_dac, ffa and sum_drv into `build/layout/` (Magic, then KLayout adds the EXTBlock layer that Magic leaves out of rppd) |
| `make test` | the project's own tests (measurement scripts, gate-stress scan, cal bench, netlist pin order, Icarus bench of the logic, the layout rule script's cases), the layout rule script on each drawn block, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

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
| `layout/` | one Magic Tcl script a drawn block, with the drawing primitives in `draw.tcl` |
| `rtl/` | calibration and sequencing logic |
| `benches/` | ngspice testbenches, the command benches `cal.tcl`, `gate_stress.tcl` and `from_power_up.tcl` (psr and loop from a powered-up core), and `records.toml` for runs kept out of CI |
| `benches/lib/` | Tcl helpers of the benches: figures, waveforms, netlist flattening, ngspice runs |
| `scripts/`, `mk/` | synthesis, netlisting, the GDS fix-up and the own LU.b and wide-metal rule script |
| `signoff/` | sign-off configuration of the regulator, one configuration of kind analog for each drawn block, the locked limits and the pending list |
| `tests/` | own tests; `tests/cases/` holds their inputs, `tests/lib/` their shared checks, `tests/faults/` the planted faults |
| `doc/` | design review and design notes |
