# llacap

llacap is a tunable capacitance multiplier and low-pass filter on SKY130, the
low-pass filter of a DC-offset-cancellation loop in an optical-link receiver.
A 100 kOhm res_high_po resistor feeds node F, whose capacitance to ground is
made in current mode: a CCII copies F onto its X node, where C_X = 4 pF (a MIM
plus the node's own capacitance) draws a current i; two MOS square-law
squarers multiply it by k_a, and the product is sunk from F.  A passive
C_F = 30 pF at F keeps the node's feedback loop stable and is counted in
C_EQ = C_F + k_a·C_X = 20 pF × (code + 2), 40 pF to 180 pF over the 3-bit
code.  A two-stage Miller op-amp buffers F into the next stage's 5 pF.

## 1. Block diagram

```
 IN ──R 100k res_high_po──┬──── F ──────────────────► opamp (+) ──┬──► OUT (5 pF)
                          │     │ C_F 30 pF (MIM)      (−) ◄──────┘
             active_cap   │ Y   ╧
  ┌───────────────────────┼────────────────────────────────FO─────┐
  │ core                  ▼                                 ▲     │
  │  ccii      Y ─ lvt pair ─► X ══ MIM 3.7 pF ══ VSS        │     │
  │            Z+ = +i, Z− = −i, standing current cancelled  │     │
  │  mirror_in ─► IB + n·i ─► squarer A ─► I1 ┐              │     │
  │  mirror_in ─► IB − n·i ─► squarer B ─► I2 ┴─► mirror_out ┘     │
  │ bias       IREF 10 uA and CODE[2:0] ─► IB, IA, CCII and buffer biases
  └────────────────────────────────────────────────────────────────┘
```

## 2. Results

The table below gives the worst corner of every row (tt; slow = ss, 1.62 V,
-40 C, res and cap high; fast = ff, 1.98 V, 105 C, res and cap low).  It comes
from `bash .ci/run` (`make test`, `signoff run signoff/llacap.toml`) at commit
e589953, on the schematics (no layout is drawn yet), and was tabulated by
`python3 -m llacap_measure table`.  That CI run took 7 min 14 s on 8 cores.
The main function is met at typical: the whole filter, powered up from 0 V,
answers a 20 mV step at code 7 with a time constant of 17.1 us (limit
15.84 us to 20.16 us).  Rows not met stand in signoff/pending with their
reasons, so the verdict is SIGNOFF OPEN, not PASS.

| Row | Limit | Unit | Worst | Where | Met |
|---|---|---|---|---|---|
| ceq_code0 | ≥ 35.2, ≤ 44.8 | pF | 47.05 | slow | no |
| ceq_code7 | ≥ 158.4, ≤ 201.6 | pF | 158.9 | fast | yes |
| phase_code7 | ≤ 5 | deg | 10.05 | slow | no |
| f3db_code6 | ≥ 7.5, ≤ 12.5 | kHz | 12.87 | fast | no |
| thd_code7 | ≤ 1 | % | 0.1895 | slow | yes |
| offset_sigma | ≤ 60 | mV | 342.1 | fast, sigma of 30 samples | no |
| buffer_pm | ≥ 55 | deg | 72.34 | fast | yes |
| power_typ | ≤ 1.2 | mW | 0.6423 | tt | yes |
| noise_out (stretch) | ≤ 300 | uVrms | 8911 | slow | no |
| monotonic | ≥ 1 | pF | 13.63 | fast | yes |
| capacitive | ≤ 45 | deg | 0.9222 | slow | yes |
| main_typ | ≥ 15.84, ≤ 20.16 | us | 17.12 | tt | yes |
| main_corners | ≥ 13.5, ≤ 22.5 | us | 14.39 | fast | yes |
| startup | ≥ -60, ≤ 60 | mV | -2.266 | slow | yes |
| ccii_pm | ≥ 55 | deg | 58.4 | fast | yes |
| node_pm | ≥ 45 | deg | 22.02 | fast | no |
| model_agrees | ≤ 5 | % | not measured | | no |
| ka_low | ≥ -0.3 | % | -11.42 | fast | no |
| ka_high | ≤ 0.8 | % | 25.39 | fast | no |
| z_standing_p | ≥ -4.4, ≤ 4.4 | nA | 0.09777 | slow | yes |
| z_standing_n | ≥ -4.4, ≤ 4.4 | nA | -0.3963 | slow | yes |
| x_conductance | ≤ 4 | nS | 1.013 | slow | yes |
| squarer_overdrive | ≥ 150 | mV | 152.7 | slow | yes |
| mirror_in_pole | ≥ 10 | MHz | 9.452 | fast | no |
| node_ripple | ≤ 1 | mV | 0.007509 | slow | yes |
| dc_gain_07 | ≥ 0.98, ≤ 1.02 |  | 0.9939 | slow | yes |
| dc_gain_09 | ≥ 0.98, ≤ 1.02 |  | 0.9867 | slow | yes |
| ceq_code0_mismatch | ≥ 35.2, ≤ 44.8 | pF | 203.6 | slow sample 18 | no |
| ib_ratio | ≤ 0.3 | % | 0.0884 | slow | yes |

## 3. Use

Two commands do everything on a machine with the tools below:

| Command | What it does |
|---|---|
| `make` | installs the Python packages it imports if missing, netlists the xschem cells, runs every bench at tt and prints the figures |
| `make test` | builds everything from source, runs the Python tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |

CI (`.ci/run`) installs what it uses and calls `make test`.

## 4. Tools

| Tool | Use |
|---|---|
| SKY130 kit under `$PDK_ROOT` (sky130A) | device models and xschem symbols |
| ngspice | every bench |
| xschem | leaf-cell schematics to SPICE |
| Magic, netgen | layout and LVS of the core (not drawn yet) |
| OpenVAF | the Verilog-A model (not written yet) |
| Python 3 with numpy, scipy, pytest | measurements (package llacap_measure) and their tests |
| `signoff` | the project's sign-off command; its last line decides, and only SIGNOFF PASS is signed off |

## 5. Files

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols: ccii, mirror_in, squarer, mirror_out, bias, opamp |
| circuits/llacap.spice | the levels above: core, active_cap, llacap |
| benches/ | one ngspice deck per bench |
| llacap_measure/ | measurements that the benches' post scripts run |
| tests/ | pytest tests; tests/cases holds their input files |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
