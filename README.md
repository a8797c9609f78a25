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

RESULTS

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
