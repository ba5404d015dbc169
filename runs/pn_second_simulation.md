# Second simulation of L(1 MHz)

The core runs as the isf bench ran it at tt (build/signoff/vco2g44.sim.isf/spec/isf/tt, run.sp sha256 667d0f76b90e),
with that run's header, models and cells, the extracted gm cell among them, at code
7 and Vtune 0.5 V. The bench's injection sources and noise probes carry no
current in a transient without injections and are left out. Each run starts from the operating point
with the bench's charge kick and steps at a fixed 50th of the bench's period.

## 1. Noise sources

trnoise current sources are sized from the bench's .noise figures, with every density scaled by a
factor K. The white run holds the diff probe's white level across the tank (OUTN to OUTP) and the tail
probe's white level from TAIL to VSS, sampled at the time step. The 1/f run holds the 1/f parts of the
OUTP-TAIL and tail probes, each k = f_low (S_low - S_white), sampled once a period. The two parts add,
as the parts of the ISF budget do.

A step of a 50th of the period suffices, because the error of a fixed step repeats every
cycle and does not diffuse, and the white samples, joined by straight lines, lose
0.011 dB at f0 and 0.10 dB at 3 f0. The quiet run, without sources, reaches at
most 9.3e-05 of the timing change of the white run at K = 100, and 5.4e-04 of the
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

The runs of revision 295df55 were made by `make pn-second-simulation`
(`doc/calc/pn_second_simulation.py --run build/signoff/vco2g44.sim.isf/spec/isf/tt`), with at most two ngspice processes at once. They are listed in the
following table, at a period of 409.88 ps. The CPU time is 2656 s in all.

| run | K | cycles | figure / K | halves / K | L(1 MHz), dBc/Hz | CPU, s |
|---|---|---|---|---|---|---|
| white | 100 | 404 | c = 1.822e-18 s | 1.65e-18, 1.95e-18 | -109.64 | 699 |
| white | 1000 | 404 | c = 2.159e-18 s | 1.94e-18, 2.45e-18 | -108.91 | 775 |
| flicker | 100 | 1003 | h = 7.395e-12 | 1.04e-11, 8.63e-12 | -106.58 | 570 |
| flicker | 1000 | 1004 | h = 9.543e-12 | 1.07e-11, 5.11e-12 | -105.47 | 499 |
| quiet | - | 204 | - | - | - | 114 |

The mean square timing change of the white runs over m cycles, divided by m T and by K, is listed in
the following table. It equals c where the timing diffuses.

| lag, cycles | K = 100 | K = 1000 |
|---|---|---|
| 1 | 1.959e-18 | 2.237e-18 |
| 2 | 1.875e-18 | 2.216e-18 |
| 3 | 1.791e-18 | 2.180e-18 |
| 4 | 1.843e-18 | 2.164e-18 |
| 5 | 1.864e-18 | 2.180e-18 |
| 6 | 1.857e-18 | 2.192e-18 |
| 7 | 1.833e-18 | 2.172e-18 |
| 8 | 1.824e-18 | 2.162e-18 |

The Allan variance of the 1/f runs, divided by K, is listed in the following table.

| lag, cycles | K = 100 | K = 1000 |
|---|---|---|
| 20 | 1.518e-11 | 1.323e-11 |
| 28 | 1.235e-11 | 1.186e-11 |
| 40 | 1.133e-11 | 1.168e-11 |
| 56 | 1.193e-11 | 1.231e-11 |
| 80 | 1.154e-11 | 1.172e-11 |
| 113 | 6.933e-12 | 1.425e-11 |
| 160 | 2.492e-12 | 1.756e-11 |

## 4. Comparison

The second simulation and the ISF figures of the same run folder are compared in the following table.

| part | second simulation, dBc/Hz | ISF, dBc/Hz |
|---|---|---|
| white, tank and tail | -109.26 | -108.53 |
| 1/f, OUTP-TAIL and tail | -105.99 | -104.45 |
| total | -104.31 | -103.02 |

The total is -104.84 dBc/Hz at K = 100 and -103.85 dBc/Hz at
K = 1000, +0.99 dB apart, while the halves of one record differ by up to 3.2 dB.
The second simulation lies -1.29 dB from the ISF figure, so the two agree within 1.5 dB.
