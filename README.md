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
| READY | out | VAON | high 27.5 to 28.5 us after EN (ready_time), once calibrated and the soft start is over |
| TRIM[4:0] | out | VAON | trim code, for test |

## 3. Results

The figures below come from the `.ci/run` of commit 6c9b94e on a clean
clone (`signoff run`), in which ea, trim_dac, ffa and sum_drv were
simulated from their extracted layouts and the other blocks from their
schematics (source "extracted" below). The gate-stress rows come from
`signoff sim gate_stress` at VIN 3.6 V at commit e031d16. Rows marked
pending are listed in `signoff/pending` with their reason.

| Row | Limit | tt_3v3_27C | ss_2v7_m40C | ff_3v6_105C | Source |
|---|---|---|---|---|---|
| psr_1meg (dB) | >= 30 (stretch 40) | 38.89 | 44.16 | 36.32 | extracted, psr, 6c9b94e |
| psr_10k (dB) | >= 50 | 69.57 | 72.00 | 66.61 | extracted, psr, 6c9b94e |
| pm_50u (deg) | >= 45 | 71.68 | 75.36 | 74.13 | extracted, loop, 6c9b94e |
| pm_5m (deg) | >= 45 | 89.34 | 89.63 | 89.24 | extracted, loop, 6c9b94e |
| undershoot (mV) | <= 100 | 73.4 | 62.3 | 91.3 | extracted, load_step, 6c9b94e |
| cal_error_corners (mV) | <= 8 | 0.77 | 0.87 | 0.66 | extracted, cal, 6c9b94e |
| cal_error, 30 samples, worst / mean (mV) | <= 8 (stretch 4) | 1.66 / 0.87 | 2.75 / 0.96 | 1.65 / 0.58 | extracted, cal, 6c9b94e |
| cal_error_before, 30 samples, worst / mean (mV) | printed | 12.39 / 4.23 | 12.24 / 4.09 | 12.45 / 4.32 | extracted, cal, 6c9b94e |
| startup (us) | <= 30 | 21.78 | 23.74 | 21.12 | extracted, system, 6c9b94e |
| function_tt / function (mV) | <= 12 / 24 | 0.81 | 0.91 | 0.69 | extracted, system, 6c9b94e |
| iq (uA) | <= 150 at tt | 147.8 | (131.8) | (159.7) | extracted, system, 6c9b94e |
| bias_start (us) | <= 5 | 0.25 | 0.24 | 0.32 | schematic, bias_start, 6c9b94e |

iq is judged at typical only; the other two corners are printed for
information. The project's own rows are listed below, and each drawn
block's own row is in section 8 of the design review.

| Row | Limit | tt_3v3_27C | ss_2v7_m40C | ff_3v6_105C | Source |
|---|---|---|---|---|---|
| ready_vout (mV) | <= 12 | 0.81 | 0.90 | 0.72 | extracted, system, 6c9b94e |
| ready_time (us) | <= 30 | 27.5 | 28.5 | 27.5 | extracted, system, 6c9b94e |
| undershoot_hot_low_vin, 2.7 V and 105 C (mV) | <= 100 | | 96.9 | 95.3 | extracted, load_step, 6c9b94e |
| overload_peak at 50 uA / 1 mA / 5 mA, worst (V) | <= 1.32 | | | 1.1993 | extracted, overload, 6c9b94e |
| trim_lsb, worst over -40 / 27 / 105 C (mV) | <= 0.9 | | 0.833 | | extracted, trim_lsb, 6c9b94e |
| trim_range_low / high, worst (mV) | >= 11 | | | 12.60 / 11.82 | extracted, trim_lsb, 6c9b94e |
| cal_error_other_temp, 30 samples, worst / mean (mV) | <= 8 | 2.14 / 1.03 | 3.39 / 1.06 | 1.62 / 0.68 | extracted, cal, 6c9b94e |
| cal_code_error (codes) | <= 1 | 0 | 1 | 0 | extracted, cal, 6c9b94e |
| cal_op_newton, psr_op_newton, loop_op_newton | 0 | 0 | 0 | 0 | extracted, cal, psr, loop, 6c9b94e |
| psr_1meg_mismatch, 30 samples, worst / mean (dB) | >= 30 | 37.79 / 39.10 | | | extracted, psr, 6c9b94e |
| bias_gate_headroom, worst (V) | >= 0.3 | | 0.46 | | schematic, bias_op, 6c9b94e |
| gate_stress_hv / vaon_off at 3.6 V (V), pending | <= 3.3 | 3.59 / 3.59 | | 3.58 / 3.58 | extracted, gate_stress, e031d16 |
| gate_stress_lv at 3.6 V (V) | <= 1.65 | 1.20 | | 1.32 | extracted, gate_stress, e031d16 |

A blank cell is a corner where the row is not run or, for a row given
as its worst, not the worst. The model, logic-bench and flow rows are
not built yet and are in `signoff/pending`. The gate-stress rows are
read at 27 C (tt) and 105 C (ff) only. gate_stress_hv and
gate_stress_vaon_off are unmet: with EN low, and with VAON absent, the
pass device holds VIN from gate to drain over the discharged VOUT. At
those temperatures every other hv device is within 3.22 V with EN low,
with VAON absent and while regulating. At -40 C with VIN at 3.6 V,
gate_stress_hv also fails while regulating: ls_up's clamp pull-down xmkg
holds 3.42 V from gate to drain (signoff sim gate_stress at tt, -40 C,
e031d16). The EA's drawn mirror wiring costs about 3 dB of rejection
at 1 MHz against its schematic (design note 10.9), so psr_1meg misses
its stretch aim of 40 dB at tt and ff. The FFA adds only 1 to 2 dB at
1 MHz (design review R22).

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
