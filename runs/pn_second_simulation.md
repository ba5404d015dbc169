# Second simulation of L(1 MHz)

The core runs as the isf bench ran it at tt (build/signoff/vco2g44.sim.isf/spec/isf/tt, run.sp sha256 8819cb1c51e1),
with that run's header, models and cells, the extracted gm cell among them, at code
3 and Vtune 0.5 V. The bench's injection sources and noise probes carry no
current in a transient without injections and are left out. Each run starts from the operating point
with the bench's charge kick and steps at a fixed 50th of the bench's period.

## 1. Noise sources

trnoise current sources are sized from the bench's .noise figures, with every density scaled by a
factor K. The white run holds the diff probe's white level across the tank (OUTN to OUTP) and the tail
probe's white level from TAIL to VSS, sampled at the time step. The 1/f run holds the 1/f parts of the
OUTP-TAIL and tail probes, each k = f_low (S_low - S_white), sampled once a period. The two parts add,
as the parts of the ISF budget do.
Each probe's densities are the shares of the cells that its injection carries, as the ISF budget counts them: every cell for the diff probe, the gm cell for the OUTP-TAIL probe and the bias cell for the tail probe.

A step of a 50th of the period suffices, because the error of a fixed step repeats every
cycle and does not diffuse, and the white samples, joined by straight lines, lose
0.011 dB at f0 and 0.10 dB at 3 f0. The quiet run, without sources, reaches at
most 8.5e-02 of the timing change of the white run at K = 100, and 1.4e+00 of the
Allan variance of the 1/f run, over the same lags.

## 2. Phase diffusion

The rising zero crossings after 40 cycles, less an ideal clock fitted to them, give the
timing deviation x. In the white run a line through the mean square of x(n + m) - x(n) over
m = 1 to 8 cycles gives the slope c, and L = c f0^2 / df^2. In the 1/f run
the Allan variance of the fractional frequency stands on a plateau of 2 ln2 h, averaged over lags
from 20 cycles to a 6th of the record, and L = h f0^2 / (2 df^3).
K is divided out of c and h, and each is averaged over the two factors. The figures of the two halves
of a record show its statistical scatter.

ngspice fills the pool that trnoise draws from at start-up from its process id, and neither
.option seed nor setseed reaches it. A rerun therefore draws other samples, and its figures move
by about the scatter of the halves.

## 3. Runs

The runs of revision 558ef07 with uncommitted changes were made by `make pn-second-simulation`
(`doc/calc/pn_second_simulation.py`), with at most two ngspice processes at once. They are listed in the
following table, at a period of 409.60 ps. The CPU time is 802 s in all.

| run | K | cycles | figure / K | halves / K | L(1 MHz), dBc/Hz | CPU, s |
|---|---|---|---|---|---|---|
| white | 100 | 405 | c = 1.948e-18 s | 2.08e-18, 1.86e-18 | -109.35 | 248 |
| white | 1000 | 405 | c = 2.005e-18 s | 1.37e-18, 2.72e-18 | -109.22 | 229 |
| flicker | 100 | 1005 | h = 4.772e-12 | 5.38e-12, 4.6e-12 | -108.48 | 155 |
| flicker | 1000 | 1005 | h = 2.075e-12 | 3.15e-12, 1.97e-12 | -112.09 | 135 |
| quiet | - | 204 | - | - | - | 34 |

The mean square timing change of the white runs over m cycles, divided by m T and by K, is listed in
the following table. It equals c where the timing diffuses.

| lag, cycles | K = 100 | K = 1000 |
|---|---|---|
| 1 | 2.026e-18 | 1.951e-18 |
| 2 | 1.909e-18 | 1.903e-18 |
| 3 | 1.866e-18 | 1.956e-18 |
| 4 | 1.890e-18 | 1.931e-18 |
| 5 | 1.913e-18 | 1.960e-18 |
| 6 | 1.915e-18 | 1.977e-18 |
| 7 | 1.944e-18 | 1.990e-18 |
| 8 | 1.949e-18 | 1.989e-18 |

The Allan variance of the 1/f runs, divided by K, is listed in the following table.

| lag, cycles | K = 100 | K = 1000 |
|---|---|---|
| 20 | 5.828e-12 | 4.465e-12 |
| 28 | 5.655e-12 | 4.396e-12 |
| 40 | 6.376e-12 | 4.388e-12 |
| 56 | 7.478e-12 | 3.100e-12 |
| 80 | 7.409e-12 | 1.694e-12 |
| 113 | 7.396e-12 | 1.076e-12 |
| 160 | 6.169e-12 | 1.017e-12 |

## 4. Comparison

The second simulation and the ISF figures of the same run folder are compared in the following table.

| part | second simulation, dBc/Hz | ISF, dBc/Hz |
|---|---|---|
| white, tank and tail | -109.29 | -109.07 |
| 1/f, OUTP-TAIL and tail | -109.91 | -109.91 |
| total | -106.58 | -106.46 |

The total is -105.88 dBc/Hz at K = 100 and -107.41 dBc/Hz at
K = 1000, -1.53 dB apart, while the halves of one record differ by up to 3.0 dB.
The second simulation lies -0.12 dB from the ISF figure, so the two agree within 1.5 dB.
