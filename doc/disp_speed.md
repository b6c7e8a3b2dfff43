# Run time of the dispersion bench

The `disp` bench runs once for every mismatch sample at every corner, 90 runs in CI. Each run
tunes vcal and vth on the nominal die (one static run and four bisections of the injected
charge), then reads the sample (one static run, a bisection at code 8, the controller's search,
and a bisection at the code it picks). Every one of these steps is still made for every sample.
This page gives what the bench costs, what was changed to make it cheaper, and a sample-by-sample
comparison with the bench before the change.

The trim DAC and the discriminator are simulated from their extracted layouts, and the CSA,
the inject block and the bias from their schematics, as in every `disp` run of the channel
configuration.

## Where the time went

Sample 2 at tt was run again deck by deck from the run folders of both benches, each deck with
`ngspice -b` under `/usr/bin/time`, the old bench's on one core and the new bench's on another
at the same time. The Newton iterations come from ngspice's `rusage totiter`, and do not depend
on the load of the machine.

| Deck | Newton iterations, old | Newton iterations, new | CPU s, old | CPU s, new |
|---|---:|---:|---:|---:|
| nominal static run | 13975 | 12257 | 23.2 | 17.3 |
| four nominal bisections | 93869 | 17549 | 107.1 | 34.2 |
| sample static run | 14332 | 12538 | 18.6 | 17.8 |
| two sample bisections | 48302 | 7349 | 58.8 | 12.2 |
| whole sample | 170478 | 49693 | 207.7 | 81.5 |

On the old bench the bisections took five sixths of the work. Each step reloaded the netlist
(`alterparam` and `reset`), which cost 0.5 to 0.9 s, and then found its operating point by
dynamic gmin stepping in about 1300 Newton iterations, because plain Newton does not converge on
this channel from its default start. The 0.9 us transient that followed took about 1100 more,
and ran on for 0.6 us after hit had already risen. On the new bench the two static runs take
over two fifths of the time. What was done about them is in the section on the static runs below.

## What was changed

| Change | Why it keeps the result |
|---|---|
| Each bisection deck holds the initial transient solution of the same die's static run as `.nodeset` lines, leaving out the pins that the deck drives. The operating point then takes about 13 Newton iterations in place of 1300. | A nodeset only starts Newton. The solution is the circuit's own, and the check that hit is low before the injection stays. |
| A step alters the vcal source in place of `alterparam` and `reset`. | The circuit and its mismatch draw are the same; every step still takes a fresh operating point. |
| A step stops once hit rises past vdd/2 (`stop when`). | The step's outcome is known then, and is judged on the same level. |
| The injection comes at 50 ns (was 300 ns) and a step ends at 400 ns (was 900 ns). | The operating point is steady (out moved by less than 1 uV over the first 290 ns). Near threshold, hit rose 110 to 116 ns after the injection at tt and at most 142 ns after it at slow_cold, against a window of 350 ns. |
| Each bisection starts from a bracket of what the run already knows, and takes as many steps as make its last interval no wider than the full range's (2.8 vcal over 10 steps). A bisection that never fires, fires at every step, or finds hit high before the injection fails. | The resolution is the same or finer, and an answer outside its bracket is a failure, never a value. The brackets are listed below. |
| The staircase holds each code for 0.8 us (was 1.2 us), and code 15 for 1.9 us, because it settles from code 8 and from the 0.2 V drop of vth at the same time. A static run fails when vthr moves by more than 0.4 mV over the last 0.2 us of any code. | The figure was 0.10 to 0.15 mV on the 30 samples at tt (always at code 8), and 0.19 to 0.23 mV at slow_cold and 0.08 mV at fast_hot on two samples each. With the DAC's time constant of about 0.2 us, what is left at the read is about 0.6 times that figure, and nearly the same at every code. |
| The vth ramp starts 30 mV above vth (was 60 mV) and lasts 10 us (was 12 us), at the same 15 mV/us. | The slope sets the static trip and is unchanged. The trip came 4.1 to 5.9 us into the new ramp on the 30 samples at tt. A trip outside the ramp still fails. |
| The static runs save five vectors and the bisections one. | Only what the measures read is saved. |

The brackets, in volts on the CSA output:

| Bisection | Bracket | Steps at tt |
|---|---|---:|
| nominal, code 8 at the starting vth | static threshold plus 0 to 40 mV | 8 |
| nominal, code 8 after the first secant step | the target peak, plus or minus half the first miss and 4 mV | 7 |
| nominal, codes 0 and 15 at the tuned vth | the target peak plus 0.9 to 1.8 times the static step from code 8, and 4 mV either side | 8 |
| sample, code 8 | the nominal pulse response at the sample's static threshold, plus or minus 10 mV | 7 |
| sample, the picked code | the predicted 50% point, plus or minus 5 mV | 6 |

On the old bench at tt the sample's 50% point at code 8 lay within 2.0 mV of the nominal
response, and the trimmed one within 0.93 mV of the prediction (first eight samples).

Two more changes were tried and left out. A 10 ns maximum step in the bisection cut its Newton
iterations by 11%, but changed the outcome of a step near threshold (0.069156 V of vcal fired with
10 ns and did not with 5 ns), so the 5 ns step stays. Stopping the static run once the ramp
has tripped saved 8% of it, but ngspice then printed "Too many iterations without convergence"
for the pause, which reads as a failure in the log.

## Sample by sample at tt

Both benches were run on the CI seed, 30 samples, with three workers on three cores while other
work loaded the machine:

    taskset -c 5-7 signoff sim signoff/channel.toml disp --corner tt -j 3 --out build/old_tt
    taskset -c 5-7 signoff sim signoff/channel.toml disp --corner tt -j 3 --out build/new_tt

The first ran in a clone at commit 27013a9, the second on commit bf45258. The commits after it
change only a line of the log and the documents.

| Sample | Code, old | Code, new | thr_raw_e, old | thr_raw_e, new | thr_trim_e, old | thr_trim_e, new | Wall s, old | CPU s, new | Newton iterations, new |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 1 | 8 | 8 | 1971.8 | 1967.9 | 1971.8 | 1967.9 | 155 | 104.5 | 45603 |
| 2 | 6 | 6 | 1680.1 | 1677.6 | 1946.9 | 1945.3 | 178 | 106.6 | 49693 |
| 3 | 11 | 11 | 2360.6 | 2355.3 | 1974.1 | 1972.0 | 177 | 109.6 | 50860 |
| 4 | 7 | 7 | 1763.7 | 1763.5 | 1947.2 | 1949.1 | 215 | 92.2 | 48913 |
| 5 | 10 | 10 | 2273.6 | 2267.2 | 1971.3 | 1971.1 | 257 | 92.0 | 49634 |
| 6 | 8 | 8 | 1981.5 | 1981.1 | 1981.5 | 1981.1 | 177 | 99.7 | 45956 |
| 7 | 9 | 9 | 2198.0 | 2199.0 | 2056.0 | 2053.6 | 208 | 92.0 | 49390 |
| 8 | 6 | 6 | 1647.0 | 1640.7 | 1923.6 | 1919.8 | 203 | 99.0 | 49104 |
| 9 | 7 | 7 | 1798.6 | 1799.9 | 1950.9 | 1948.3 | 193 | 88.9 | 49770 |
| 10 | 8 | 8 | 1945.7 | 1944.0 | 1945.7 | 1944.0 | 211 | 83.4 | 46065 |
| 11 | 4 | 4 | 1310.1 | 1309.9 | 1982.5 | 1981.7 | 220 | 79.7 | 49750 |
| 12 | 11 | 11 | 2301.9 | 2298.4 | 1963.4 | 1960.1 | 233 | 84.8 | 49559 |
| 13 | 8 | 8 | 1980.2 | 1977.9 | 1980.2 | 1977.9 | 315 | 77.3 | 46128 |
| 14 | 11 | 11 | 2459.8 | 2459.8 | 2052.3 | 2048.6 | 315 | 90.4 | 50720 |
| 15 | 10 | 10 | 2241.0 | 2237.7 | 1958.6 | 1957.5 | 300 | 100.2 | 49462 |
| 16 | 10 | 10 | 2216.6 | 2217.6 | 1993.7 | 1992.0 | 183 | 83.3 | 49171 |
| 17 | 5 | 5 | 1515.2 | 1511.7 | 2017.3 | 2015.2 | 204 | 89.5 | 49533 |
| 18 | 9 | 9 | 2124.7 | 2121.6 | 2015.7 | 2015.9 | 187 | 88.8 | 49915 |
| 19 | 11 | 12 | 2446.8 | 2447.0 | 2048.7 | 1911.2 | 185 | 86.9 | 49554 |
| 20 | 10 | 10 | 2329.0 | 2329.2 | 2045.8 | 2042.4 | 223 | 81.6 | 49646 |
| 21 | 8 | 7 | 1915.8 | 1915.0 | 1915.8 | 2065.8 | 178 | 100.6 | 49127 |
| 22 | 10 | 10 | 2213.5 | 2213.8 | 1964.3 | 1964.8 | 306 | 108.3 | 60261 |
| 23 | 8 | 8 | 2001.4 | 2000.2 | 2001.4 | 2000.2 | 279 | 75.8 | 46312 |
| 24 | 9 | 9 | 2095.3 | 2094.1 | 1965.0 | 1963.5 | 307 | 73.0 | 49564 |
| 25 | 9 | 9 | 2054.8 | 2055.0 | 1919.2 | 1917.1 | 270 | 81.2 | 49795 |
| 26 | 9 | 9 | 2126.6 | 2123.4 | 1984.7 | 1979.7 | 260 | 88.1 | 49123 |
| 27 | 7 | 7 | 1865.0 | 1863.9 | 1995.3 | 1992.2 | 242 | 80.6 | 49263 |
| 28 | 8 | 8 | 2019.0 | 2015.6 | 2019.0 | 2015.6 | 190 | 83.1 | 46330 |
| 29 | 8 | 8 | 2072.5 | 2073.9 | 2072.5 | 2073.9 | 192 | 71.0 | 45444 |
| 30 | 8 | 8 | 2050.6 | 2044.9 | 2050.6 | 2044.9 | 179 | 73.7 | 46113 |

The old bench prints no CPU time, so its column is each run's wall time with three runs on three
cores. The CPU time reported by each new run (from `getrusage` of its ngspice calls) depends on
the load of the machine, which was not the same for the two runs. The Newton iterations do not.

The trim code is the same on 28 of the 30 samples. On those, thr_trim_e moved by -5.7 to
+1.9 e- (mean -2.0 e-), and thr_raw_e on all 30 by -6.4 to +1.4 e- (mean -1.8 e-), against a
bisection resolution of 5.5 e-. On samples 19 and 21 the target lay almost halfway between two
codes. Replayed from the run folders (with vth as the logs print it, to 0.1 mV), the two codes
lay 67.4 and 69.1 e- from the target on sample 19 and 81.1 and 82.3 e- on sample 21 in the old
run, and 68.1 and 67.5 e-, and 81.9 and 83.1 e-, in the new one. A difference this far below the
bisection's resolution can turn the nearer-code step either way, and thr_trim_e then moves by
one step of the DAC. Over
the 30 samples:

| Figure | Old | New |
|---|---:|---:|
| thr_trim_e, sigma | 43.05 e- | 44.09 e- |
| thr_raw_e, sigma | 268.48 e- | 268.59 e- |
| trim codes | 4 to 11 | 4 to 12 |
| wall time of the run | 37 min 46 s | 15 min 47 s |
| CPU time of the run (user and system) | 93.0 min | 44.6 min |
| Newton iterations a sample | 170478 (sample 2) | 45444 to 60261, mean 48992 |

The CPU time of the whole runs falls by 2.1 times, the paired run of sample 2 by 2.5 times, and
the Newton iterations by 3.4 times. The runs were made at different loads, so the paired run is
the fairer figure for CPU time. At the paired 81.5 s a sample, the 90 runs of CI take about 122
CPU-minutes, against about 310 at the old bench's 207.7 s measured beside it.

In one of the 172 bisections of the new run (the trim bisection of sample 22, at code 10) the
nodesets did not bring Newton to convergence, and every step fell back to dynamic gmin stepping.
Its result is still the circuit's own, at about the old cost (13434 Newton iterations for 7
steps).

## At the other corners

The new bench was also run on the CI seed at the two other corners, 30 samples each, on commit
8a07e13 (the same bench as bf45258):

    taskset -c 5-7 signoff sim signoff/channel.toml disp --corner slow_cold,fast_hot -j 3 --out build/new_corners

Every sample ran through. The old bench was not run again at these corners, so its column comes
from the clean-clone CI run on 15248be in the project's README, an earlier commit with the same
channel.

| Figure | slow_cold | fast_hot |
|---|---:|---:|
| thr_trim_e, sigma | 60.6 e- (CI on 15248be: 56.5 e-) | 38.1 e- (38.1 e-) |
| thr_raw_e, sigma | 316.7 e- (317 e-) | 258.0 e- (258 e-) |
| trim codes | 4 to 11 | 4 to 12 |
| vthr moved over the last 0.2 us of a code, at most | 0.157 to 0.248 mV | 0.063 to 0.090 mV |
| trip, into the 10 us ramp | 3.6 to 5.9 us | 4.2 to 5.9 us |
| Newton iterations a sample, mean | 50873 | 48965 |
| CPU s a sample, mean, three runs on three cores | 92.4 | 84.4 |

Over the 90 samples of the three corners, every bisection's answer lay between 0.29 and 0.74 of
the way up its bracket, so no bracket came near being missed.


## The static runs

After the bisections were made cheaper, the two static runs (the nominal die's and the
sample's) took over two fifths of a sample. Their time goes as follows, from this bench's static
deck of the nominal die at tt, run with `ngspice -b` under the run folder's own start-up file,
with `rusage all` and its time points written out:

| Part | Time points | Newton iterations |
|---|---:|---:|
| loading the netlist | | 1.4 s of CPU, no iterations |
| operating point, by dynamic gmin stepping | | 1340 |
| gain pulses and the time around them (3.0 us) | 404 | |
| staircase and the hold before the ramp (14.7 us) | 2263 | |
| ramp and its tail (10.2 us) | 1059 | |
| whole run | 4031 (304 of them rejected) | 11878 |

The 10 ns maximum step sets the pace everywhere except just after the edges of the bits and the
pulses. The gain pulses rise and fall within about 50 ns, so their sampled peaks depend on the
step. With a 5 ns maximum step the charge peak fell by 0.9% and the injection peak by 1.25%,
and with 20 ns the ratio of the two (which sets vcal and every charge in electrons) moved by
0.75%. The trip moved by only 0.01 mV either way, but the step is left at 10 ns because the
gain readings would move.

### What was changed

| Change | Why it keeps the result |
|---|---|
| The charge pulse comes at 0.1 us (was 2 us), and the whole schedule after it moves 1.9 us earlier. | Nothing drives the circuit away from its operating point before the charge comes. On sample 1 every figure of both static runs came out the same as before to the printed digit. |
| The sample's static run starts Newton from the nominal die's operating point, as `.nodeset` lines, in place of gmin stepping. | The nodeset only starts Newton. No node of a sample's operating point lay more than 40 mV from the nominal die's (14 to 40 mV at the worst node over the 30 samples). It saves about 1300 Newton iterations. |
| The sample's ramp starts where it did and ends 45 mV of vth below where the nominal die tripped (never later than the full ramp). A trip after its end still fails. | The run is the same as with the full ramp up to the new end. At tt the samples tripped between 12.2 mV below and 15.9 mV above the nominal die, and at least 32.8 mV above the end of their ramp. |

The staircase, the settling gate (0.4 mV over the last 0.2 us of a code) and the nominal die's
ramp are as before. The nominal die's operating point can't be started from anything known
inside the run, so it still takes gmin stepping.

The nodeset can move the sample's operating point within Newton's tolerance. On sample 11 the
bias nodes moved by up to 65 uV, the sampled charge peak rose by 0.28%, and every charge in
electrons of that sample fell by the same fraction (thr_trim_e by 5.5 e-, one step of the
bisection's resolution). The change is of the size of the step dependence of the peaks described
above, and the circuit is the same.

### Sample by sample at tt

The bench was run on the CI seed, 30 samples, three workers on three cores while other work
loaded the machine, on commit 5589192 (the commit after it changes only the tests):

    taskset -c 5-7 signoff sim signoff/channel.toml disp --corner tt -j 3 --out build/static_tt

The columns "before" are the column "new" of the table above (commit bf45258, the same bench
as c0e83e1), and were not run again.

| Sample | Code, before | Code, after | thr_raw_e, before | thr_raw_e, after | thr_trim_e, before | thr_trim_e, after | Newton iterations, nominal static | Newton iterations, sample static | Newton iterations, before | Newton iterations, after | CPU s, after |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 1 | 8 | 8 | 1967.9 | 1967.9 | 1967.9 | 1967.9 | 11878 | 10238 | 45603 | 43359 | 71.3 |
| 2 | 6 | 6 | 1677.6 | 1677.6 | 1945.3 | 1945.3 | 11878 | 10248 | 49693 | 46988 | 74.0 |
| 3 | 11 | 11 | 2355.3 | 2355.4 | 1972.0 | 1972.0 | 11878 | 10371 | 50860 | 48251 | 83.0 |
| 4 | 7 | 7 | 1763.5 | 1763.6 | 1949.1 | 1949.2 | 11878 | 10174 | 48913 | 46784 | 77.1 |
| 5 | 10 | 10 | 2267.2 | 2267.2 | 1971.1 | 1971.1 | 11878 | 10097 | 49634 | 46947 | 76.2 |
| 6 | 8 | 8 | 1981.1 | 1981.1 | 1981.1 | 1981.1 | 11878 | 10164 | 45956 | 43302 | 71.9 |
| 7 | 9 | 9 | 2199.0 | 2199.0 | 2053.6 | 2053.6 | 11878 | 10104 | 49390 | 46565 | 83.3 |
| 8 | 6 | 6 | 1640.7 | 1640.8 | 1919.8 | 1919.8 | 11878 | 10355 | 49104 | 46666 | 80.5 |
| 9 | 7 | 7 | 1799.9 | 1800.1 | 1948.3 | 1948.5 | 11878 | 10394 | 49770 | 47094 | 80.4 |
| 10 | 8 | 8 | 1944.0 | 1944.2 | 1944.0 | 1944.2 | 11878 | 10248 | 46065 | 43625 | 85.9 |
| 11 | 4 | 4 | 1309.9 | 1306.2 | 1981.7 | 1976.2 | 11878 | 10556 | 49750 | 47213 | 92.8 |
| 12 | 11 | 11 | 2298.4 | 2298.6 | 1960.1 | 1960.3 | 11878 | 10456 | 49559 | 46850 | 89.1 |
| 13 | 8 | 8 | 1977.9 | 1977.9 | 1977.9 | 1977.9 | 11878 | 10159 | 46128 | 43238 | 77.0 |
| 14 | 11 | 11 | 2459.8 | 2459.6 | 2048.6 | 2048.5 | 11878 | 10405 | 50720 | 48217 | 85.0 |
| 15 | 10 | 10 | 2237.7 | 2237.7 | 1957.5 | 1957.5 | 11878 | 10059 | 49462 | 46853 | 82.0 |
| 16 | 10 | 10 | 2217.6 | 2217.5 | 1992.0 | 1991.9 | 11878 | 10151 | 49171 | 46768 | 74.1 |
| 17 | 5 | 5 | 1511.7 | 1511.7 | 2015.2 | 2015.2 | 11878 | 10265 | 49533 | 46913 | 72.6 |
| 18 | 9 | 9 | 2121.6 | 2121.6 | 2015.9 | 2016.0 | 11878 | 10082 | 49915 | 47288 | 74.7 |
| 19 | 12 | 12 | 2447.0 | 2446.5 | 1911.2 | 1910.8 | 11878 | 10246 | 49554 | 47065 | 75.9 |
| 20 | 10 | 10 | 2329.2 | 2329.2 | 2042.4 | 2042.4 | 11878 | 10123 | 49646 | 46943 | 75.6 |
| 21 | 7 | 7 | 1915.0 | 1915.0 | 2065.8 | 2065.8 | 11878 | 10251 | 49127 | 46823 | 73.1 |
| 22 | 10 | 10 | 2213.8 | 2213.8 | 1964.8 | 1964.8 | 11878 | 10345 | 60261 | 57726 | 75.8 |
| 23 | 8 | 8 | 2000.2 | 2000.2 | 2000.2 | 2000.2 | 11878 | 10206 | 46312 | 44214 | 61.2 |
| 24 | 9 | 9 | 2094.1 | 2094.5 | 1963.5 | 1964.0 | 11878 | 10170 | 49564 | 46864 | 63.4 |
| 25 | 9 | 9 | 2055.0 | 2055.0 | 1917.1 | 1917.1 | 11878 | 10427 | 49795 | 47272 | 74.9 |
| 26 | 9 | 9 | 2123.4 | 2123.4 | 1979.7 | 1979.8 | 11878 | 10229 | 49123 | 46723 | 72.7 |
| 27 | 7 | 7 | 1863.9 | 1863.8 | 1992.2 | 1992.2 | 11878 | 10133 | 49263 | 46600 | 75.7 |
| 28 | 8 | 8 | 2015.6 | 2015.6 | 2015.6 | 2015.6 | 11878 | 10285 | 46330 | 43833 | 74.9 |
| 29 | 8 | 8 | 2073.9 | 2073.9 | 2073.9 | 2073.9 | 11878 | 10272 | 45444 | 43566 | 82.1 |
| 30 | 8 | 8 | 2044.9 | 2045.5 | 2044.9 | 2045.5 | 11878 | 10291 | 46113 | 43641 | 85.5 |

All 30 samples kept their trim code. thr_trim_e is the same to 0.1 e- on 18 samples, within
0.6 e- on 11 more, and 5.5 e- lower on sample 11 (the nodeset case above). thr_raw_e moved by
-3.7 to +0.6 e-. The vthr movement over the last 0.2 us of a code was 0.102 to 0.151 mV, as
before.

| Figure | Before | After |
|---|---:|---:|
| thr_trim_e, sigma | 44.10 e- | 44.15 e- |
| thr_raw_e, sigma | 268.59 e- | 268.90 e- |
| Newton iterations, nominal static run | 12257 | 11878 |
| Newton iterations, sample static run | 12103 and 12538 (samples 1 and 2, see below) | 10059 to 10556, mean 10250 |
| Newton iterations a sample, mean | 48992 | 46473 |
| CPU s a sample, mean, three runs on three cores | 88.9 | 77.4 |

The sample static runs of samples 1 and 2 before the change come from
`taskset -c 5-6 signoff sim signoff/channel.toml disp --corner tt --samples 2 -j 2 --out build/prof1`
on c0e83e1, which also gave the same codes and thresholds as the table above.

The Newton iterations of a sample fall by 1878 to 2890, 5.1% on the mean. The bisections of
every sample took the same iterations as before except where the sample's own results moved.
The two runs were made at different loads, so the CPU figures are not a fair pair. At the
iteration ratio, the paired 81.5 s a sample becomes about 77 s, and the 90 runs of CI take
about 116 CPU-minutes in place of 122.

The nominal die's tuning (one static run and four bisections, 29427 Newton iterations) is now
the same for every sample of a corner and takes 63% of a sample's iterations and 64% of its CPU
time. Every sample still runs it, because signoff runs each sample as its own command.

The margin of the sample's ramp (45 mV below the nominal die's trip) was chosen from the spread
of the trips at tt and from the span of the trips at the other corners in the runs above (3.6 to
5.9 us into the ramp, 34.5 mV). A sample that trips past it fails.

At the other two corners the bench was run on the first 10 samples of the CI seed only, on
commit 0ab8d36 (the same bench as 5589192):

    taskset -c 5-7 signoff sim signoff/channel.toml disp --corner slow_cold,fast_hot --samples 10 -j 3 --out build/static_corners

Every sample ran through. The per-sample figures of the earlier runs at these corners were not
recorded, so they can't be compared sample by sample, and the 30-sample runs were not made.

| Figure | slow_cold | fast_hot |
|---|---:|---:|
| trip, from the nominal die's | -6.65 to +6.52 mV | -5.58 to +8.37 mV |
| trip, above the end of the sample's ramp | 38.4 to 51.5 mV | 39.4 to 53.4 mV |
| vthr moved over the last 0.2 us of a code, at most | 0.179 to 0.243 mV | 0.069 to 0.090 mV |
| thr_trim_e, sigma of 10 samples | 45.5 e- | 37.3 e- |
| trim codes | 6 to 11 | 5 to 11 |
| Newton iterations, nominal static run | 12386 | 11972 |
| Newton iterations, sample static run | 10343 to 10604 | 9718 to 10239 |
| Newton iterations a sample, mean | 48080 (30 samples before: 50873) | 46179 (48965) |

### Tried and left out

A 20 ns maximum step cut the Newton iterations of the nominal die's static run by 22%, but moved
the ratio of the gain readings by 0.75%. A 40 ns step with forced time points every 5 ns over the
gain pulses was tried only with ngspice's default compatibility mode (not the mode that the run
folders set), and there it moved the trip by 0.9 mV. A ramp centred on the nominal die's trip (45 mV either side, 6 us in
place of 10 us) moved the sample's baseline by 0.22 mV and its trip by 0.25 mV, because the
ramp's start sets the level that the baseline is read at, so the ramp keeps its start.

Each ngspice call also spends about 1.4 s of CPU loading the netlist, about 11 s a sample. The
bisections at codes 0 and 15 of the nominal die run at the same vth and differ only in the bits,
so one deck could hold both and save one load a sample. This was not tried.


## The nominal die's tuning inside every run

The nominal die has no mismatch, so its static run and its bisections give the same tuning for
every sample of a corner: in the clean-clone CI run on 577a48f, all 30 samples of each corner
printed the same tuned vth and trip (0.6251 and 0.5789 V at tt, 0.6185 and 0.5773 V and
0.6355 and 0.5893 V at the other two). These five decks took 66 of the 106 s of CPU of sample 1
at tt there (24.6 s the static run, 41.4 s the bisections), so each sample spent three fifths of
its time on a result that every other sample of its corner also made.

For a while (commit 25e4ae8 to 99bb435) the first sample of a corner tuned the nominal die and
wrote the tuning beside the run folders, and every other sample read it. That broke the rule that
each run stands alone, and was taken out on 3e10f9b. Every sample now tunes the nominal die again
inside its own run folder, in two decks in place of five:

- the nominal static run, as before, which gives the charge gain, the static threshold of every
  code and the trip of the slow ramp;
- one deck, `nominal_bisections`, which first bisects vth at code 8 with the 2000 e- injection,
  inside a bracket from the static threshold at code 8 to 40 mV past it (the 50% point of a pulse
  lies above the static threshold by the pulse's overdrive, which the static run cannot give),
  with as many steps as reach the resolution of the full-range bisections at the steepest
  expected response (nine steps at the gains of the three corners); then, with vth held at the
  middle of its last interval, it bisects vcal at codes 0 and 15, each inside a bracket from the
  static steps at the slopes that the response can take, padded by 4 mV.

Each bracket is checked: a bisection that ends on an edge of its bracket, or a hit before the
injection, stops the sample with an error rather than pass a wrong tuning. The search and the
bisection at the picked code are the same as before, and every sample still makes its own static
run. The unit tests in `tests/test_disp.py` check the bracket and its step count, the order of
the bisections in the one deck, the mapping of the code ends under the tuned vth, a bisection
that leaves its course, and that the tuning writes only into its own run folder, on logs that the
tests write themselves.

The figures of the CI run on this design are in the README's table of results, with the CPU
time of the bench.
