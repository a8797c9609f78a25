# llacap

llacap is a tunable capacitance multiplier and low-pass filter on SKY130, the
low-pass filter of a DC-offset-cancellation loop in an optical-link receiver.
A 100 kOhm res_high_po resistor feeds node F, whose capacitance to ground is
made in current mode: a CCII copies F onto its X node, where C_X = 4 pF (a MIM
plus the drawn X net) draws a current i; two MOS square-law squarers multiply
it by k_a = 5·code, and the product is sunk from F.  A passive C_F = 40 pF at F
(four MIMs) keeps the node's feedback loop stable and is the whole of C_EQ at
code 0, so C_EQ = C_F + k_a·C_X = 20 pF × (code + 2), 40 pF to 180 pF over the
3-bit code.  A two-stage Miller op-amp buffers F into the next stage's 5 pF.
The multiplier core (CCII, mirror_in, squarers, mirror_out, C_X) is drawn in
Magic; bias, buffer and C_F are simulated as schematics around its extraction.

## 1. Block diagram

```
 IN ──R 100k res_high_po──┬──── F ──────────────────► opamp (+) ──┬──► OUT (5 pF)
                          │     │ C_F 40 pF (MIM)      (−) ◄──────┘
             active_cap   │ Y   ╧
  ┌───────────────────────┼────────────────────────────────FO─────┐
  │ core (drawn)          ▼                                 ▲     │
  │  ccii      Y ─ lvt pair ─► X ══ MIM 3.9 pF ══ VSS        │     │
  │            ZN, ZP: 4·(I_s ± i), I_s = IS/4 follows the code│    │
  │  mirror_in ─► IB + 60·i ─► squarer A ─► I1 ┐             │     │
  │  mirror_in ─► IB − 60·i ─► squarer B ─► I2 ┴─► mirror_out ┘     │
  │ bias       IREF 10 uA and CODE[2:0] ─► IS = code·Iu/15, IA, fixed biases │
  │            Iu = V_GS(ZTC)/R_u + PTAT/R_p: follows 1/R, rises with temperature │
  └────────────────────────────────────────────────────────────────┘
```

The layout of the core (doc/core_layout.png, drawn by layout/core.tcl; 150 um
by 550 um):

![core layout](doc/core_layout.png)

## 2. Results

Figures of the whole CI run (`bash .ci/run` on a fresh clone with an empty
HOME, commit 622cab1, 8 cores, 802 s): `signoff run` on signoff/llacap.toml
at tt, slow and fast, with the core extracted from layout/core.tcl and the
bias cell and buffer simulated from their schematics (the Source column says
which). model_agrees compares the Verilog-A model, fitted to the block
benches at each corner, with the active capacitor on the extracted core.
Worst is the figure at the corner (or mismatch sample) nearest to its
limit, or farthest past it. The verdict is SIGNOFF OPEN: phase_code7,
offset_sigma, ka_low and ceq_code0_mismatch are not met and stand on
signoff/pending with their figures and recorded attempts; noise_out is a
stretch row and gates nothing. The main function at typical (main_typ) is
met: 18.21 us against 15.84 to 20.16 us. Both planted circuit faults
(swapped_legs, ptat_copy) are caught. signoff/llacap_core.toml gives
SIGNOFF PASS in the same run: DRC and LVS of the drawn core, its extraction
(82086 um²), ceq_code7 on the extracted core at every corner and the
planted layout fault.

| Row | Limit | Unit | Worst | Where | Met | Source |
|---|---|---|---|---|---|---|
| ceq_code0 | ≥ 35.2, ≤ 44.8 | pF | 35.46 | fast | yes | extracted core |
| ceq_code7 | ≥ 158.4, ≤ 201.6 | pF | 186.2 | slow | yes | extracted core |
| phase_code7 | ≤ 5 | deg | 8.278 | slow | no | extracted core |
| f3db_code6 | ≥ 7.5, ≤ 12.5 | kHz | 11.42 | fast | yes | extracted core |
| thd_code7 | ≤ 1 | % | 0.3619 | fast | yes | extracted core |
| offset_sigma | ≤ 60 | mV | 65.4 | tt, sigma of 30 samples | no | extracted core |
| buffer_pm | ≥ 55 | deg | 72.72 | fast | yes | schematic |
| power_typ | ≤ 1.2 | mW | 1.017 | tt | yes | extracted core |
| noise_out (stretch) | ≤ 300 | uVrms | 929.3 | tt | no | extracted core |
| monotonic | ≥ 1 | pF | 16.71 | slow | yes | extracted core |
| capacitive | ≤ 45 | deg | 0.8149 | fast | yes | extracted core |
| main_typ | ≥ 15.84, ≤ 20.16 | us | 18.21 | tt | yes | extracted core |
| main_corners | ≥ 13.5, ≤ 22.5 | us | 20.24 | slow | yes | extracted core |
| startup | ≥ -60, ≤ 60 | mV | -1.412 | fast | yes | extracted core |
| ccii_pm | ≥ 55 | deg | 82.16 | slow | yes | schematic |
| node_pm | ≥ 45 | deg | 48.59 | fast | yes | extracted core |
| model_agrees | ≤ 5 | % | 1.133 | fast | yes | model, against extracted core |
| ka_low | ≥ -0.3 | % | -8.746 | slow | no | extracted core |
| ka_high | ≤ 0.8 | % | -0.3086 | slow | yes | extracted core |
| z_standing_p | ≥ -4.4, ≤ 4.4 | nA | 0.09042 | fast | yes | schematic |
| z_standing_n | ≥ -4.4, ≤ 4.4 | nA | 0.1668 | fast | yes | schematic |
| x_conductance | ≤ 4 | nS | 0.8997 | fast | yes | schematic |
| squarer_overdrive | ≥ 150 | mV | 160.2 | slow | yes | schematic |
| mirror_in_pole | ≥ 10 | MHz | 16.69 | fast | yes | schematic |
| node_ripple | ≤ 1 | mV | 0.05355 | slow | yes | extracted core |
| dc_gain_07 | ≥ 0.98, ≤ 1.02 |  | 0.9922 | fast | yes | extracted core |
| dc_gain_09 | ≥ 0.98, ≤ 1.02 |  | 0.9903 | slow | yes | extracted core |
| ceq_code0_mismatch | ≥ 35.2, ≤ 44.8 | pF | 35.03 | fast sample 12 | no | extracted core |
| ib_ratio | ≤ 0.3 | % | 0.01902 | fast | yes | schematic |
| ka_tilt_slow | ≤ -3 | % | -16.54 | slow | yes | schematic |
| ka_tilt_fast | ≥ 3 | % | 21.02 | fast | yes | schematic |
| mirror_in_loop_pm | ≥ 45 | deg | 48.32 | slow | yes | schematic |
| squarer_loop_pm | ≥ 45 | deg | 57.82 | fast | yes | schematic |
| open_pin_level | ≤ 0.3 | V | 0 | tt | yes | extracted core |
| open_pin_ceq | ≥ 88, ≤ 112 | pF | 91.83 | fast | yes | extracted core |
| noiref_out | ≤ 0.1 | V | 2.235e-06 | fast | yes | extracted core |
| noiref_vmax | ≤ 0.05 | V | 0 | tt | yes | extracted core |
| noiref_vmin | ≥ -0.05 | V | 0 | tt | yes | extracted core |
| bias_loop_pm | ≥ 45 | deg | 85.43 | fast | yes | schematic |

## 3. Use

The commands below run on a machine with the tools of section 4:

| Command | What it does |
|---|---|
| `make` | installs the Python packages it imports if missing, netlists the xschem cells, runs every bench at tt and prints the figures |
| `make test` | builds everything from source (netlists, the core's GDS), runs the Python tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending and the table of section 2 |
| `make datasheet-rows` | the datasheet's table of rows (doc/datasheet_rows.rst) from the last `make test` |
| `make curves` | the datasheet's curves (doc/curve_*.png) from transistor runs at tt |
| `make records` | the model's long records and the 200-sample offset run on transistors, into doc/records/ (outside CI) |
| `python3 benches/crossings.py doc/crossings.rst` | the crossing runs, outside CI: each block's shortest bench at slow with 1.98 V, fast with 1.62 V, and ss and ff with the passives at the opposite corner |

CI (`.ci/run`) installs what it uses and calls `make test`.

## 4. Tools

| Tool | Use |
|---|---|
| SKY130 kit under `$PDK_ROOT` (sky130A) | device models and xschem symbols |
| ngspice | every bench |
| xschem | leaf-cell schematics to SPICE |
| Magic, netgen, KLayout | the core's layout from layout/core.tcl, its extraction, LVS and DRC (through `signoff`), and the layout's PNG |
| OpenVAF | the Verilog-A model (model/llacap.va) for ngspice |
| Python 3 with numpy, scipy, pytest, matplotlib | measurements (package llacap_measure), their tests, the model bench, the datasheet's curves and the long records |
| `signoff` | the project's sign-off command; its last line decides, and only SIGNOFF PASS is signed off |

## 5. Files

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols: ccii, mirror_in, squarer, mirror_out, bias, opamp |
| circuits/llacap.spice | the levels above: core, active_cap, llacap |
| benches/ | one ngspice deck per bench; model.py with model/blocks.sp, the model bench; records/, the long records |
| model/ | llacap.va, the Verilog-A model of the active capacitor |
| llacap_measure/ | measurements that the benches' post scripts run |
| tests/ | pytest tests; tests/cases holds their input files |
| signoff/ | the sign-off configurations (llacap.toml, the filter; llacap_core.toml, the drawn core), the locked limits and the pending list |
| layout/ | core.tcl, the Magic Tcl script that draws the core from its netlist; core_png.py, the PNG of it |
| doc/ | datasheet (datasheet.rst, its rows in datasheet_rows.rst and its curves made by curves.py), architecture, design review, design failures, recorded attempts at unmet rows (doc/attempts/), the crossing runs (crossings.rst, generated by benches/crossings.py), the long records (doc/records/) and the core's layout PNG |
