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

The table is spec/table.md of `signoff run signoff/wacrail.toml` on commit 9177e34,
at the five corners of the specification (tt, ss and ff at both ends of the temperature range) with
30 mismatch samples for the accuracy rows. Every figure comes from the schematic netlists, because
no layout is drawn yet. Rows not yet met are listed with their reasons in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulates after a slow supply ramp, typical corner | at least 1.17, at most 1.23 | 1.1985 | V | tt cload=1e-10 iload=0.001 | 1.1985 | 1.1985 | met on the schematic |
| Regulates after a slow supply ramp, every corner | at least 1.17, at most 1.23 | 1.1979 | V | ss_hot cload=1e-10 iload=0.001 | 1.1979 | 1.1989 | met on the schematic |
| Lowest output over 0.1 to 10 mA, mean - 3 sigma | at least 1.17 | 1.1846 | V | ss_cold vdd=1.5, 3sigma of 30 samples | 1.1846 | 1.2089 | met on the schematic |
| Highest output over 0.1 to 10 mA, mean + 3 sigma | at most 1.23 | 1.209 | V | ff_cold vdd=1.95, 3sigma of 30 samples | 1.1851 | 1.209 | met on the schematic |
| Output at 1.5 V input and 10 mA | at least 1.176 | 1.1974 | V | ss_hot iload=0.01 vdd=1.5 | 1.1974 | 1.1986 | met on the schematic |
| Loop phase margin, 0.1 to 10 mA, 10 to 100 pF | at least 45 | 38.949 | deg | ff_hot cload=1e-10 iload=0.0001 | 38.949 | 91.694 | missed on the schematic |
| Load step 1 to 5 mA, undershoot | at most 250 | 47.261 | mV | ss_hot cload=1e-10 | 19.465 | 47.261 | met on the schematic |
| Load step 5 to 1 mA, overshoot | at most 250 | 48.832 | mV | ss_hot cload=1e-10 | 21.629 | 48.832 | met on the schematic |
| Supply rejection at 10 kHz, 5 mA | at least 35 | 37.009 | dB | ss_cold cload=1e-10 iload=0.005 | 37.009 | 43.384 | met on the schematic |
| Start-up: largest error from 1.2 V, 20 us after the ramp on | at most 2 | 1.5547 | % | ss_hot cload=1e-11 iload=0.01 vdd=1.8 | 0.18917 | 1.5547 | met on the schematic |
| Start-up: highest output | at most 1.3 | 1.1989 | V | ff_cold cload=1e-11 iload=0.0001 vdd=1.8 | 1.1978 | 1.1989 | met on the schematic |
| Quiescent current at 0.1 mA | at most 40 | 18.437 | uA | tt iload=0.0001 | 18.437 | 18.437 | met on the schematic |
| Quiescent current at 0.1 mA (stretch) | at most 15 | 18.437 | uA | tt iload=0.0001 | 18.437 | 18.437 | missed on the schematic (stretch) |
| Load step undershoot (stretch) | at most 150 | 47.261 | mV | ss_hot cload=1e-10 | 19.465 | 47.261 | met on the schematic (stretch) |
| Load step overshoot (stretch) | at most 150 | 48.832 | mV | ss_hot cload=1e-10 | 21.629 | 48.832 | met on the schematic (stretch) |
| Three-pole two-zero fit, largest magnitude error | at most 1 | 2.1769 | dB | ss_cold cload=1e-10 iload=0.0001 | 0.11278 | 2.1769 | missed on the schematic |
| Three-pole two-zero fit, largest phase error | at most 5 | 11.931 | deg | ss_hot cload=1e-10 iload=0.0001 | 0.70958 | 11.931 | missed on the schematic |
| Fitted terms against hand-derived ones, worst ratio | at most 2 | 9.7589 |  | ss_cold cload=1e-10 iload=0.01 | 5.0883 | 9.7589 | missed on the schematic |
| Model against transistors, load-step undershoot error | at most 20 |  | % |  |  |  | not measured |
| Loop bench operating point, output | at least 1.17, at most 1.23 | 1.1978 | V | ss_hot cload=1e-11 iload=0.01 | 1.1978 | 1.1989 | met on the schematic |
| Loop bench operating point, input current less the load | at least 8, at most 60 | 12.623 | uA | ss_cold cload=1e-11 iload=0.01 | 12.623 | 26.42 | met on the schematic |
| Margin of the loop through Cm2, the outer loop held open | at least 45 | 46.091 | deg | ss_cold cload=3e-11 iload=0.0003 | 46.091 | 140.06 | met on the schematic |
| Supply-rejection bench operating point, output | at least 1.17, at most 1.23 | 1.1979 | V | ss_hot cload=1e-10 iload=0.005 | 1.1979 | 1.1989 | met on the schematic |
| Supply-rejection bench operating point, input current less the load | at least 8, at most 60 | 12.627 | uA | ss_cold cload=1e-10 iload=0.005 | 12.627 | 26.404 | met on the schematic |
| Restart after a 3 us interruption, highest output | at most 1.3 | 1.1989 | V | ff_cold cload=1e-11 iload=0.0001 vdd=1.8 | 1.1978 | 1.1989 | met on the schematic |
| Restart after a 3 us interruption, largest error from 1.2 V | at most 2 | 1.5399 | % | ss_hot cload=1e-11 iload=0.01 vdd=1.8 | 0.18917 | 1.5399 | met on the schematic |
| Unit current source of the bias | at least 0.5, at most 2 | 0.62617 | uA | ss_cold | 0.62617 | 1.4984 | met |
| Soft-start node when its discharge lets go | at most 50 | 17.85 | mV | ff_hot | 8.8852 | 17.85 | met |

The rows from "Loop bench operating point" down are the project's own. They hold the AC benches'
operating points, the inner loop's margin, a restart after a 3 us supply interruption and the bias
block to their bands. The quiescent current of 18.4 uA misses the 15 uA stretch goal, which gates
nothing.

## Use

`make demo` runs the start-up and the load step at the typical corner and prints their figures.
`make test` runs the project's own tests, then `signoff run` whole on each configuration in
signoff/, prints signoff/pending and fails on SIGNOFF FAIL or ERROR. `make check` runs the tests
alone, and `make sim B=loop C=ss_cold` runs one testbench at one corner.

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the locked
limits in signoff/wacrail.limits.toml. Only a last line of SIGNOFF PASS is signed off. The current
state is SIGNOFF OPEN: every failing row is listed in signoff/pending.

CI runs `.ci/run`, which installs make and Tcl from Debian, checks that ngspice, signoff
and the sky130A kit are present, and runs `make test`. In a clean clone of commit 9c7a738 on 8 cores, `.ci/run` took 60 s, of
which `signoff run` took 54 s.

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
| SKY130 PDK at $PDK_ROOT/sky130A | device models |

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one subcircuit a file, the top in ip/wacrail.sp |
| bench/ | ngspice testbenches and the loop-fit command testbench |
| scripts/ | loop-gain measurement: Middlebrook combination, margins, rational fit |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, their cases and the planted faults |
| doc/ | the design review and the failures met on the way |
