# wacrail

wacrail is a capacitor-less low-dropout regulator hard macro for the SKY130 PDK. It holds 1.2 V
within 2.5 % from a 1.5 to 1.95 V input at loads of 0.1 to 10 mA, from -40 to 125 C, with no
external capacitor and at most 100 pF on the output. It is meant for the divider and baseband logic
domain of a low-power radio, fed from the chip's buck converter.

The loop has three inverting stages: a pfet_01v8_lvt differential pair with an NMOS mirror, a
common-source NMOS stage and a pfet_01v8 pass device. It is compensated by active-feedback
frequency compensation with reverse nested Miller capacitors (AFFC-RNMC). Cm1 in series with the
nulling resistor Rm1 spans the second stage. Cm2 returns the output to the mirror's diode node x,
where the mirror inverts the fed-back current into the first-stage output, and the feedforward
device M7, twice the mirror diode, copies that current into the output. Both zeros of the loop gain
then lie in the left half plane, and the margin holds as the pass device's pole moves with load.

```
 VIN --+--------------+--------------------+------------------.
       |              |                    |                  |
  .----+----. vbp .---+----------.  v1  .--+-------------. v2 .+----------.
  |  bias   +---->|   stage1     +----->|  stage2        +--->|   pass    |
  | beta    |     | lvt pair     |      | NMOS CS M5     |    | pfet_01v8 |
  | mult.   |     | M1 fb, M2 rs |  x   | PMOS load M6   |    '-----+-----'
  | start-up|     | mirror M3/M4 +----->| feedforward M7 +--.       |
  '--+------'     '--^-------^---'      '----------------'  |       |
     | sten       rs |       | fb    Cm1+Rm1: v1 to v2      +-- VOUT+
  .--+--------.      |       |       Cm2: VOUT to x         |       |
  | softstart +------'       '---- divider 2:1 <------------+-------'
  '--^--------'
 VREF
```

## Results

The tables are spec/table.md of `signoff run` on commit f8b6bb2, at the five corners of the
specification (tt, ss and ff at both ends of the temperature range) with 30 mismatch samples for
the accuracy rows. Every row simulates the extracted core (bias, soft-start, both stages, Cm1,
Rm1 and Cm2) with the pass device and the divider as schematics; `signoff` itself marks these
figures "on the schematic", because those two leaves stay schematic. Rows not yet met are listed
with their reasons in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulates after a slow supply ramp, typical corner | at least 1.17, at most 1.23 | 1.1972 | V | tt cload=1e-10 iload=0.001 | 1.1972 | 1.1972 | met, core extracted |
| Regulates after a slow supply ramp, every corner | at least 1.17, at most 1.23 | 1.1966 | V | ss_cold cload=1e-10 iload=0.001 | 1.1966 | 1.1973 | met, core extracted |
| Lowest output over 0.1 to 10 mA, mean - 3 sigma | at least 1.17 | 1.1851 | V | ss_cold vdd=1.5, 3sigma of 30 samples | 1.1851 | 1.2077 | met, core extracted |
| Highest output over 0.1 to 10 mA, mean + 3 sigma | at most 1.23 | 1.2081 | V | ss_hot vdd=1.95, 3sigma of 30 samples | 1.1854 | 1.2081 | met, core extracted |
| Output at 1.5 V input and 10 mA | at least 1.176 | 1.1963 | V | ff_hot iload=0.01 vdd=1.5 | 1.1963 | 1.1969 | met, core extracted |
| Loop phase margin, 0.1 to 10 mA, 10 to 100 pF | at least 45 | 53.422 | deg | ff_hot cload=1e-10 iload=0.0001 | 53.422 | 90.35 | met, core extracted |
| Load step 1 to 5 mA, undershoot | at most 250 | 33.694 | mV | ss_hot cload=1e-10 | 16.279 | 33.694 | met, core extracted |
| Load step 5 to 1 mA, overshoot | at most 250 | 45.502 | mV | ss_hot cload=1e-10 | 20.996 | 45.502 | met, core extracted |
| Supply rejection at 10 kHz, 5 mA | at least 35 | 37.102 | dB | ss_cold cload=1e-10 iload=0.005 | 37.102 | 41.323 | met, core extracted |
| Start-up: largest error from 1.2 V, 20 us after the ramp on | at most 2 | 0.62817 | % | ss_hot cload=1e-11 iload=0.01 vdd=1.8 | 0.23825 | 0.62817 | met, core extracted |
| Start-up: highest output | at most 1.3 | 1.1976 | V | ss_hot cload=1e-11 iload=0.0001 vdd=1.8 | 1.1968 | 1.1976 | met, core extracted |
| Quiescent current at 0.1 mA | at most 40 | 27.788 | uA | tt iload=0.0001 | 27.788 | 27.788 | met, core extracted |
| Quiescent current at 0.1 mA (stretch) | at most 15 | 27.788 | uA | tt iload=0.0001 | 27.788 | 27.788 | missed, core extracted (stretch) |
| Load step undershoot (stretch) | at most 150 | 33.694 | mV | ss_hot cload=1e-10 | 16.279 | 33.694 | met, core extracted (stretch) |
| Load step overshoot (stretch) | at most 150 | 45.502 | mV | ss_hot cload=1e-10 | 20.996 | 45.502 | met, core extracted (stretch) |
| Three-pole two-zero fit, largest magnitude error | at most 1 | 0.49125 | dB | ss_cold cload=1e-10 iload=0.0001 | 0.10236 | 0.49125 | met, core extracted |
| Three-pole two-zero fit, largest phase error | at most 5 | 2.3007 | deg | ss_cold cload=1e-10 iload=0.0001 | 0.62025 | 2.3007 | met, core extracted |
| Fitted terms against hand-derived ones, worst ratio | at most 2 | 34.786 |  | tt cload=1e-10 iload=0.01 | 1.7037 | 34.786 | missed, core extracted |
| Model against transistors, load-step undershoot error | at most 20 |  | % |  |  |  | not measured |
| Loop bench operating point, output | at least 1.17, at most 1.23 | 1.1964 | V | ss_cold cload=1e-11 iload=0.01 | 1.1964 | 1.1975 | met, core extracted |
| Loop bench operating point, input current less the load | at least 8, at most 60 | 18.887 | uA | ss_cold cload=1e-11 iload=0.0001 | 18.887 | 39.594 | met, core extracted |
| DC loop gain, 0.1 to 10 mA | at least 62 | 65.566 | dB | ss_hot cload=1e-10 iload=0.01 | 65.566 | 79.171 | met, core extracted |
| Margin of the loop through Cm2, the outer loop held open | at least 45 | 50.99 | deg | ss_cold cload=3e-11 iload=0.0003 | 50.99 | 129.6 | met, core extracted |
| Supply-rejection bench operating point, output | at least 1.17, at most 1.23 | 1.1965 | V | ss_cold cload=1e-10 iload=0.005 | 1.1965 | 1.1971 | met, core extracted |
| Supply-rejection bench operating point, input current less the load | at least 8, at most 60 | 18.913 | uA | ss_cold cload=1e-10 iload=0.005 | 18.913 | 39.553 | met, core extracted |
| Restart after a 3 us interruption, highest output | at most 1.3 | 1.2397 | V | ss_cold cload=1e-11 iload=0.0001 vdd=1.8 | 1.1968 | 1.2397 | met, core extracted |
| Restart after a 3 us interruption, largest error from 1.2 V | at most 2 | 0.61858 | % | ss_hot cload=1e-11 iload=0.01 vdd=1.8 | 0.238 | 0.61858 | met, core extracted |
| Unit current source of the bias | at least 0.5, at most 2 | 0.63788 | uA | ss_cold | 0.63788 | 1.4028 | met, core extracted |
| Soft-start node when its discharge lets go | at most 50 | 25.648 | mV | ff_hot | 13.093 | 25.648 | met, core extracted |

The rows from "Loop bench operating point" down are the project's own. They hold the AC benches'
operating points, the DC loop gain, the inner loop's margin, a restart after a 3 us supply
interruption and the bias block to their bands. The quiescent current of 27.8 uA misses the
15 uA stretch goal, which gates nothing. hand_terms is out of reach for this loop (three attempts
are recorded in signoff/pending), and model_agreement waits for the model.

The drawn core has its own configuration, signoff/wacrail_core.toml, which passes DRC in Magic's
full rules and the kit's KLayout deck, matches its schematic in LVS and regulates at every corner:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulates with the core extracted, every corner | at least 1.17, at most 1.23 | 1.1966 | V | ss_cold cload=1e-10 iload=0.001 | 1.1966 | 1.1973 | met, core extracted |

## The drawn core

layout/core.tcl draws the core with the kit's device generators and wires it by coordinates in
metal1 to metal4: risers in metal2, tracks in metal3 in the channels between the device rows, and
trunks in metal4 between the channels. It covers 21,007 um2 (159 by 132 um). The input pair is
two rows of eight fingers, ABBA over BAAB with a dummy at each end, in one well tied to the tail.
The mirror and the boost sources are interdigitated in the same pattern, the unit sources share
one row with a dummy unit at each end, and each resistor string has a dummy strip at both ends.
The pass device and the divider stay schematic.

![The drawn core](doc/core.png)

## Use

| Command | What it does |
|---|---|
| `make test` | the project's own tests, the layout, then `signoff run` whole on each configuration in signoff/; prints signoff/pending and fails on SIGNOFF FAIL or ERROR |
| `make check` | the project's own tests alone |
| `make layout` | build/gds/wacrail_core.gds from a clean folder |
| `make sim B=loop C=ss_cold` | one testbench at one corner |
| `make worst` | the loop and supply-rejection benches at the conditions where each loop row is tightest, in parallel |
| `make crossings` | the bias, regulate, startup and loop benches at the crossing corners of crossings/wacrail.toml, outside CI; the results are in doc/crossings.rst |
| `make picture` | doc/core.png from the drawn core, with the kit's Python (`PYTHON_EXE`) |
| `make demo` | the start-up and the load step at the typical corner |

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the locked
limits in signoff/wacrail.limits.toml and signoff/wacrail_core.limits.toml. Only a last line of
SIGNOFF PASS is signed off. The current state is SIGNOFF OPEN for the regulator, with every failing
row listed in signoff/pending, and SIGNOFF PASS for the drawn core.

CI runs `.ci/run`, which installs make and Tcl from Debian, checks that ngspice, signoff, Magic,
Netgen, KLayout and the sky130A kit are present, and runs `make test`. In a clean clone of commit
f8b6bb2 on 8 cores with an empty HOME, `make test` took 103 s, of which the regulator's
specification rows took 87 s.

## Ports

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.5 to 1.95 V input, source of the pass device and of every bias current |
| VREF | input | 0.6 V reference into the soft-start filter, no DC current |
| VOUT | output | 1.2 V, 0.1 to 10 mA, 10 to 100 pF |
| VSS | ground | one ground for every block |

## Requirements

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| tclsh 8.6 with tcltest | the loop-fit testbench, the margin script and the tests |
| signoff | sign-off against the locked limits |
| Magic 8.3, Netgen and KLayout | the drawn core: layout script, DRC, LVS and extraction |
| KLayout's Python module | the picture of the drawn core (`make picture` only) |
| SKY130 PDK at $PDK_ROOT/sky130A | device models |

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one subcircuit a file, the top in ip/wacrail.sp |
| bench/ | ngspice testbenches and the loop-fit command testbench |
| layout/ | the Magic script that draws the core |
| scripts/ | loop-gain measurement: Middlebrook combination, margins, rational fit, hand terms; the picture of the drawn core |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing corners run outside CI |
| tests/ | tests of the measurement code, their cases and the planted faults |
| doc/ | the design review, the crossing runs, the failures met on the way and the picture of the core |
