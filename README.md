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

The figures below come from one `signoff run signoff/tomtit_rail.toml`
on the schematic (kind models), including cal_error_corners, which came from the
earlier version of the cal bench (final operating point). The reworked
cal bench, which reads VOUT from the transient, has run only at
tt_3v3_27C (0.80 mV, `signoff sim`). "pending" rows
are listed in `signoff/pending` with their reason.

| Row | Limit | tt_3v3_27C | ss_2v7_m40C | ff_3v6_105C | Source |
|---|---|---|---|---|---|
| psr_1meg (dB) | >= 30 (stretch 40) | 41.1 | 46.3 | 38.7 | schematic |
| psr_10k (dB) | >= 50 | 72.1 | 72.7 | 68.5 | schematic |
| pm_50u (deg) | >= 45 | 72.9 | 76.5 | 71.5 | schematic |
| pm_5m (deg) | >= 45 | 89.6 | 89.9 | 89.5 | schematic |
| undershoot (mV) | <= 100 | 84.5 | 71.3 | 107.2 (pending) | schematic |
| cal_error_corners (mV) | <= 8 | 0.93 | 0.58 | 3.66 | schematic |
| cal_error, 30 samples (mV) | <= 8 | pending | | | schematic |
| startup t_ready (us) | <= 30 | 21.7 | 23.9 | 21.1 | schematic, whole circuit |
| function_tt / function (mV) | <= 12 / 24 | 0.95 | 0.63 | 3.66 | schematic, whole circuit |
| iq (uA) | <= 150 at tt | 104.3 | 88.8 | 110.8 | schematic, whole circuit |
| bias_start (us) | <= 5 | 0.19 | 0.23 | 0.47 | schematic |
| ready_vout, own row (mV) | <= 12 | 0.90 | 0.56 | 3.61 | schematic, whole circuit |
| ready_time, own row (us) | <= 30 | 27.5 | 28.5 | 27.5 | schematic, whole circuit |
| model_psr, logic, flow rows | | pending | | | not built |

Known issues: the undershoot at ff_3v6_105C, the stretch rejection of
40 dB at ff_3v6_105C, the mismatch run of the reworked cal bench, and the
items not yet built (model, logic bench, flow, layout, planted faults,
gate-stress script, LSB sweep, power-up runs) are listed in
`signoff/pending`.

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
