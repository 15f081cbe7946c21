<!--
============================================================================
README.md  Sirca, a 10-bit 8 MS/s SAR ADC macro on IHP SG13G2
============================================================================
-->

# Sirca

Sirca is a 10-bit, 8 MS/s fully differential SAR ADC hard macro for the analog
subsystem of a microcontroller, on IHP SG13G2 at 1.2 V. Bootstrapped switches
sample the input on the top plates of two 585-unit MIM arrays. The bit cycle
uses monotonic switching with binary-scaled error compensation, so a
conversion takes 13 decisions and tolerates DAC steps that have not fully
settled. A PMOS-input StrongARM comparator with a current-limited tail makes
the decisions, fed by a power-gated beta-multiplier bias. The macro sleeps
between bursts and gives its first code about 225 ns after enable.

## 1 Block diagram

The analog leaf cells sit between the reference, the input and the logic.

```
                 vref (1.0 V, 50 ohm off the macro)
                   |
              +----+---------+
              | sirca_refcap |  20 pF MIM
              +----+---------+
                   | vref
   ctl_p[11:0] +---v----------+ botp[11:0] +------------+ topp +------------------+ dp, dn, rdy
  +----------->| sirca_drivers|----------->| sirca_cdac |----->| sirca_comparator |-----------+
  | ctl_n[11:0]| 24 inverters |  botn[11:0]| 2 x 585    | topn | PMOS StrongARM   |           |
  |            +--------------+            +-----^------+      +--------^---------+           |
  |                                              | topp, topn           | vbp                 |
  |   vinp, vinn +---------------+               |             +--------+--------+            |
  |  ----------->| sirca_sampler |---------------+             | sirca_bias      |<-- bias_en |
  |   sample --->| bootstrapped  |                             | beta multiplier |            |
  |              +---------------+                             +-----------------+            |
  |  +-----------------------------------------------------------------------------------+  |
  +--| sirca_logic: sirca_ctrl and sirca_decode (SystemVerilog)                          |<-+
     +-----------------------------------------------------------------------------------+
        clk, en, rst_n in                                     data[9:0], valid, clip out
```

## 2 Results

The table gives the worst figure over the corners tt, ss_cold and ff_hot of
the sign-off runs of the CI run held to two cores of 25 December 2026 at
c23c6a2: `signoff run signoff/sirca.toml`, and for the rows named after a
block that block's own sign-off, `signoff run signoff/sirca_cdac.toml` or
`signoff run signoff/sirca_comparator.toml`. The array's rows come from the
CI run on eight cores of that day at edb003e.
Before gives the worst figure of the CI run at edd334b, before the decks took
their present time-step control and the bench's buffers their output stages
alone (Design failures, 2.9). Margin is the distance from the worst figure to
the limit. Source says what was simulated. Every bench that includes the DAC
array or the comparator runs their extraction from the drawn layout
(capacitance only), with the other blocks as schematics. The specification's
offset row names the schematic, and the offset rows here run on the extracted
comparator, the harsher case. The datasheet gives each corner's figure.

| Row                           | Figure                                                    | Limit     | Worst      | Before     | Margin     | Corner          | Source                                | Status       |
|-------------------------------|-----------------------------------------------------------|-----------|------------|------------|------------|-----------------|---------------------------------------|--------------|
| transfer_tt                   | Code error of eight DC inputs, typical                    | 48 LSB    | 20 LSB     | 20 LSB     | 28 LSB     | tt              | extracted array and comparator        | met          |
| transfer                      | Code error of eight DC inputs                             | 48 LSB    | 23 LSB     | 23 LSB     | 25 LSB     | ff_hot          | extracted array and comparator        | met          |
| linearity_tt                  | Distance from fitted line, typical                        | 2 LSB     | 0.607 LSB  | 0.607 LSB  | 1.39 LSB   | tt              | extracted array and comparator        | met          |
| linearity                     | Distance from fitted line                                 | 3 LSB     | 0.714 LSB  | 0.714 LSB  | 2.29 LSB   | ff_hot          | extracted array and comparator        | met          |
| settling                      | Unsettled DAC error at the strobe                         | 5 %       | 3.42 %     | 3.48 %     | 1.58 %     | ss_cold         | extracted array and comparator        | met          |
| offset                        | Comparator offset sigma at 0.05 V, 30 samples             | 5 mV      | 3.76 mV    | 3.72 mV    | 1.24 mV    | tt              | extracted comparator                  | met          |
| power                         | Analog supply and reference at 8 MS/s                     | 250 uW    | 116.1 uW   | 116.1 uW   | 133.9 uW   | tt              | extracted array and comparator        | met          |
| wake_time                     | Enable to first code                                      | 250 ns    | 222.0 ns   | 222.2 ns   | 28 ns      | all             | extracted array and comparator        | met          |
| wake_error                    | First code against settled code                           | 1 LSB     | 1 LSB      | 1 LSB      | 0 LSB      | ff_hot, ss_cold | extracted array and comparator        | met          |
| sleep                         | Power-down current                                        | 2 uA      | 0.246 uA   | 0.246 uA   | 1.75 uA    | ff_hot          | extracted array and comparator        | met          |
| startup                       | Bias settling from sleep and from discharged              | 100 ns    | 29.6 ns    | 29.6 ns    | 70.5 ns    | ss_cold         | extracted comparator                  | met          |
| sndr                          | Model SNDR, -1 dBFS at 3.9 MHz                            | 56 dB min | 59.5 dB    | 59.5 dB    | 3.46 dB    | ff_hot          | model, extracted array and comparator | met          |
| agreement                     | Model against transistors, eight DC inputs                | 1 LSB     | 1 LSB      | 1 LSB      | 0 LSB      | all             | model, extracted array and comparator | met          |
| logic_bench                   | Failed checks around the model                            | 0         | 0          | 0          | 0          | RTL             | RTL                                   | met          |
| logic_reset                   | Unknown outputs after reset                               | 0         | 0          | 0          | 0          | RTL             | RTL                                   | met          |
| flow_setup                    | Setup slack of the routed logic                           | 0 ns min  | 0.168 ns   | 0.168 ns   | 0.168 ns   | slow            | routed logic                          | met          |
| flow_hold                     | Hold slack of the routed logic                            | 0 ns min  | 0.08 ns    | 0.08 ns    | 0.08 ns    | fast            | routed logic                          | met          |
| flow_route                    | Routing, antenna and rule violations                      | 0         | 0          | 0          | 0          | final           | routed logic                          | met          |
| resolve_time                  | Comparator resolves 50 and 125 mV                         | 3 ns      | 2.66 ns    | 2.66 ns    | 0.344 ns   | ss_cold         | extracted comparator                  | met          |
| resolve_sign                  | Wrong comparator decisions                                | 0         | 0          | 0          | 0          | all             | extracted comparator                  | met          |
| resolve_lsb                   | Comparator resolves 1 LSB near ground                     | 2 ns      | 2.51 ns    | 2.51 ns    | -0.511 ns  | ss_cold         | extracted comparator                  | missed, open |
| track_error                   | Sampler tracking error 5 ns after a full step             | 0.1 LSB   | 0.0494 LSB | 0.0494 LSB | 0.0506 LSB | ss_cold         | schematic                             | met          |
| hold_droop                    | Held differential change over 70 ns                       | 0.25 LSB  | 0.236 LSB  | 0.236 LSB  | 0.0143 LSB | ff_hot          | schematic                             | met          |
| boundary_linearity            | Inputs near the tier bounds, from fitted line             | 3 LSB     | 0.704 LSB  | 0.704 LSB  | 2.3 LSB    | ff_hot          | extracted array and comparator        | met          |
| offset_corners                | Comparator offset sigma, 30 samples at ss_cold and ff_hot | 5 mV      | 4.18 mV    | 4.14 mV    | 0.82 mV    | ff_hot          | extracted comparator                  | met          |
| linearity_mismatch            | Distance from fitted line, 3 mismatch samples             | 3 LSB     | 0.607 LSB  | 0.31 LSB   | 2.39 LSB   | tt              | extracted array and comparator        | met          |
| comparator_noise              | Comparator noise estimate from .noise                     | 340 uV    | 330.5 uV   | 330.5 uV   | 9.5 uV     | ff_hot          | extracted comparator                  | met          |
| kick                          | Plate move with the first decision's sign                 | 0.15 LSB  | 0.0223 LSB | 0.0224 LSB | 0.128 LSB  | ff_hot          | model, extracted array and comparator | met          |
| midscale_dnl                  | Worse DNL of codes 511 and 512, by bisection              | 0.3 LSB   | 0.148 LSB  | 0.148 LSB  | 0.152 LSB  | ff_hot          | extracted array and comparator        | met          |
| operating_point               | Power-ups of 23 inputs without a direct operating point   | 0         | 0          | 0          | 0          | all             | extracted array and comparator        | met          |
| rules_substrate_tie           | Farthest N+ point from a substrate tie (LU.b)             | 20 um     | 6.45 um    | 6.45 um    | 13.6 um    | layout          | drawn array and comparator            | met          |
| rules_wide_space              | Space beside wide lines less the kit's space              | 0 um min  | 0 um       | 0 um       | 0 um       | layout          | drawn array and comparator            | met          |
| weights                       | Worst group weight error, share of tier tolerance         | 0.1       | 0.0198     | 0.0198     | 0.0802     | ff_hot          | extracted array                       | met          |
| weights_units                 | Worst group weight from its multiple of the unit step     | 0.05      | 0.0378     | 0.0378     | 0.0122     | ss_cold         | extracted array                       | met          |
| weights_mismatch              | The same with 30 mismatch samples                         | 0.1       | 0.055      | 0.055      | 0.045      | tt              | extracted array                       | met          |
| comparator resolve_time       | 50 and 125 mV on the comparator alone                     | 3 ns      | 2.66 ns    | 2.66 ns    | 0.341 ns   | ss_cold         | extracted comparator                  | met          |
| comparator resolve_wells      | 50 and 125 mV with the n-wells added                      | 3 ns      | 2.74 ns    | 2.74 ns    | 0.264 ns   | ss_cold         | extracted comparator and wells        | met          |
| comparator resolve_wells_sign | Wrong decisions with the n-wells added                    | 0         | 0          | 0          | 0          | all             | extracted comparator and wells        | met          |

The rows from resolve_time on are the project's own, from its design review.
`.ci/run` ran twice in fresh clones with an empty HOME. Held to two cores
(taskset) at c23c6a2 it took 90 minutes, the macro's sign-off 80 of them.
There the array's configuration stopped on files that a run stopped by hand
had left in the same path, and it takes 599 s on one core, so a clean run on
two cores would take about 97 minutes, against the 100 aimed at and the 120
at which a run is cut off. On eight cores at edb003e, which differs only in
documents and in project rows of signoff/pending, it took 35 minutes and
ended in 396 passed, 0 failed. The run folders of the macro's rows span 131
thread-minutes against 344 at edd334b, since the
whole-macro decks run at xtrtol 32 through the kit inverters that are the
output stages of the bench's buffers, the offset deck steps at 20 ps and the
mid-scale bench bisects from the ideal brackets (Design failures, 2.9). On
that control the comparator's 0.4 um tail runs every deck through at ss_cold
(2.8), so resolve_wells holds 3 ns there. resolve_lsb stays open after the
attempts recorded in Design failures, sections 3.5 to 3.8. Outside CI, the
noise estimate misses 340 uV at the crossing ff_wcs and stands in
signoff/pending (Design failures, 3.11). The stretch rows are met. The model rows come from the model on block runs with the extracted
array and comparator, the logic rows from RTL around the model, and the flow
rows from the control logic routed in the kit's stock OpenROAD flow. Only a
sign-off whose last line is SIGNOFF PASS is signed off. The macro's run ends
in SIGNOFF OPEN, with every failure on the list in signoff/pending, and both
block sign-offs end in SIGNOFF PASS.

## 3 Use

Two commands serve on a fresh machine with the IHP kit under PDK_ROOT and the
tools named in section 4. The first builds the logic model and converts the
eight DC inputs at typical on transistors, the second runs the project's
tests.

```
make convert
make test
```

`make signoff` runs the whole sign-off, and `make sim BENCH=settling
CORNER=ss_cold` runs one bench at one corner. `make layout` runs each drawn
cell's Magic script in layout/ into build/layout, which the sign-off needs.
`.ci/run` does what CI does. Four runs stand outside CI. `make crossings`
runs the shortest benches at the crossing corners, `make converged`
converts the eight inputs again with the decks' time-step control halved,
`make offset-seeds` gives the comparator's offset sigma on the schematic
over samples 1 to 330 at each corner and fails where one misses 5 mV, and
`make fresh-seeds SEED=N` gives it on 200 samples of a seed that no design
step used. `OFFSET_BENCH=offset_extracted` runs either on the extracted
comparator.

## 4 Tools

The project needs ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog,
Yosys with read_slang, Magic, tclsh with tcllib, GNU make, the OpenROAD flow
scripts in FLOW_HOME with OpenROAD, and `signoff`, the sign-off command
installed on the machine. `signoff run signoff/sirca.toml` judges the
macro against the specification. Only a run whose last line reads SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure is on the list of open
items in signoff/pending. The layout rule script, which measures LU.b and the
wide-line spacing on each drawn cell it is given and prints the worse figure
of each rule, is Python on the klayout module, run by the interpreter in
PYTHON_EXE (python3 by default). scripts/substrate_check.tcl fails any
extracted netlist that holds a floating substrate node. `make plots` draws the
datasheet's plots with matplotlib and the klayout module.

## 5 Files

The sources are laid out as follows.

| Folder  | Content                                                                       |
|---------|-------------------------------------------------------------------------------|
| cells   | One SPICE subcircuit a block, and sirca_core, the analog top                  |
| layout  | One Magic script a drawn cell                                                 |
| rtl     | Conversion control, decoder, logic top and the d_cosim wrapper                |
| model   | Real-number model of the analog core and its tone and ramp bench              |
| flow    | Settings and constraints of the control logic in the stock OpenROAD flow      |
| benches | ngspice decks, one a bench, and the whole-macro fixture they share            |
| scripts | Tcl measurements, the crossings, the substrate check and the rule script      |
| tests   | Logic testbenches, tests of the measurements and rules, planted faults        |
| signoff | Sign-off configuration, the specification's limits and the open items         |
| doc     | Datasheet, design review and design failures                                  |
