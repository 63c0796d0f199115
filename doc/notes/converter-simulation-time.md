# Whole-converter simulation time

The first assembled converter had 2,936 transistors, and a 400 ns piece of the ramp bench took 73 s of CPU at tt, so the 72-period ramp would have taken about 40 minutes. Half of the devices were in the sub-ADCs and a fifth in the clock generator. The kit's large cells are built of fingers (an inv_16 holds 32 transistors, a buf_16 44), and every finger is a full BSIM4 instance.

We drive each clock line from one inv_8 instead of five inv_16 in parallel, sized for the 0.7 pF that we estimate a line carries in the core (its edges in the core have not been measured yet), the strobe drivers were later restored to inv_16 (doc/notes, slow comparator strobe at ss_cold), and the sub-ADC selects now come straight from the decode NAND gates with an inv_2 for the true phase. The simulator runs with KLU and the default reltol of 1e-3. On mdac1_gain at tt the gain error moved by 0.003% between reltol 1e-4 and 1e-3, while the run time fell by a factor of 2.4.

## Where the ramp spends its CPU

The ramp at tt took 865 s of CPU on the converter of 2,410 transistors. We measured its parts on an eight-period piece of the same deck with ngspice's rusage:

| Part | Eight periods | Whole ramp, scaled |
|---|---|---|
| netlist expansion and parsing | 103 s | 103 s |
| device evaluation | 64 s | about 550 s |
| matrix factor and solve | 13 s | about 110 s |

The fixed part comes from the kit's models. Every transistor instance brings its own copy of a binned model card of about 180 lines, so the deck grows to 440,000 lines, and that cost is proportional to the number of instances. The transient takes about 5 Newton iterations a time point, 22% of the time points are rejected, and more than 80% of the points fall in the 10 ns after each clock edge. CPU times on this machine vary by about 15% from run to run with the load of the other jobs, so only runs made back to back are compared.

## Fewer instances

Repeated units that match nothing are now one instance with `m=N mult=N` (doc/notes, merged unit devices), and stages 2 to 8 use adc_subadc_plain. That variant has no test-force multiplexers, one and3_1 takes the place of the a21o and and2 of the DAC enable, and each select driver is the inv_2's two fingers as one device pair. Stage 1 keeps adc_subadc, since its test force is used.

| Block | Before | After |
|---|---|---|
| sub-ADC of stages 2 to 8 | 146 | 110 |
| OTA2 | 45 | 26 |
| OTA3 (six of them) | 33 | 26 |
| converter | 2,410 | 2,097 |

Counts include the cells' transistors. The deck shrank to 379,000 lines. At nominal the merged devices carry exactly the currents of their units, and mdac1_gain reads the same four levels at tt (to the printed 1 uV). At ss_cold one level moved by 1 uV.

| mdac1_gain, samples 0 | low | inner | high |
|---|---|---|---|
| tt, reference | -0.0347% | -0.0348% | -0.0450% |
| tt, merged devices | -0.0347% | -0.0348% | -0.0450% |
| ss_cold, reference | -0.0363% | -0.0342% | -0.0353% |
| ss_cold, merged devices | -0.0363% | -0.0340% | -0.0357% |

## Simulator settings

We measured the simulator settings on the eight-period piece, comparing every stage's residue at the end of each amplify phase with the reference run. Time points and iterations repeat exactly from run to run, unlike CPU time.

| Setting | Time points | Newton iterations | Largest residue change, stage 1 |
|---|---|---|---|
| reference | 2,865 | 14,776 | |
| merged devices | 2,849 | 14,398 | 6 uV |
| method=gear | 4,166 | 19,399 | 11 uV |
| bypass=1 | 2,836 | 14,443 | 181 uV |
| trtol=14 or itl4=30, merged devices | 2,849 | 14,398 | none |
| set xtrtol=3, merged devices | 1,963 | 11,938 | 43 uV |
| set xtrtol=7, merged devices | 1,464 | 9,836 | 44 uV |
| set xtrtol=7 and tmax 10 ns, merged devices | 1,316 | 9,264 | 65 uV |

Bypass cut the device evaluation by a third but moved the stage-1 residue by 0.18 mV, 0.15 LSB at the input. trtol and itl4 changed nothing. The deck holds XSPICE devices (the logic and its bridges), and ngspice then silently lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in the log). The same piece without the logic took 1,472 time points instead of 2,849. `set xtrtol=7` before the tran restores the tolerance that mdac1_gain and every block bench run with. On the whole ramp with merged devices it took 562 s of CPU against 733 s without it. The mdac1_gain deck holds no XSPICE device, so it already runs with trtol 7 and xtrtol does not touch it.

## Ramp codes at marginal samples

The codes of the whole ramp changed in every run below, also with the netlist of merged devices, whose residues moved by at most 6 uV at stage 1. Every changed code belongs to a sample within 0.21 LSB of an ideal code transition, and 33 of the 64 samples sit that close. We think that a comparator decision of a middle stage flips there. The redundancy corrects it but leaves the gain error of the stages behind it, a fraction of an LSB. We did not trace which decisions flipped.

These whole ramps ran two at a time in plain ngspice, so their CPU times are rough.

| Whole ramp at tt | CPU | Codes changed against the reference |
|---|---|---|
| reference devices, chgtol 1e-14 | 1,593 s | 1 (sample 47, 0.07 LSB from its transition) |
| merged devices | 733 s | 1 (sample 47), the same codes as the run above |
| merged devices, xtrtol=7 | 562 s | 8 (samples 16 to 20 and 46 to 48) |
| merged devices, xtrtol=4 | 623 s | 5 |
| reference devices, xtrtol=7 | 656 s | 7 |

The largest code error stays at 1 LSB in each of these runs. The reference itself reads one code low at five samples between 0.001 and 0.105 LSB above a transition. The run with the tighter charge tolerance reads sample 47 one code higher too, and otherwise the reference's codes. The merged devices give exactly its 64 codes, while the xtrtol runs differ from it at four to seven samples, so xtrtol loses accuracy at the marginal samples and is not kept.

## Charge tolerance and the truncation tolerance together

The MDAC-driven subadc bench then showed that a charge tolerance of 0.1 pC lets a latch decide on integration error (doc/notes, latch charge tolerance). With the default charge tolerance the ramp codes no longer depend on the truncation tolerance. On the converter with the retimed strobes and the merged devices, four whole ramps at tt, run side by side with other jobs, gave:

| Charge tolerance, truncation tolerance | CPU | Codes against the first row |
|---|---|---|
| default, 1 (as XSPICE sets it) | 1,607 s | reference |
| default, `set xtrtol=7` | 655 s | the same 64 codes |
| 0.1 pC, 1 | 943 s | the same 64 codes |
| 0.1 pC, `set xtrtol=7` | 560 s | 3 codes, each at a sample within 0.07 LSB of its transition |

The ramp and sine decks therefore keep the default charge tolerance and set xtrtol=7, the tolerance that mdac1_gain and every block bench run with. The clock drivers were then written as merged finger pairs (about 200 transistors fewer) and the run ends 5 ns after its last read instead of 295 ns. That ramp read the same 64 codes again, in 598 s with other jobs beside it, and mdac1_gain holds no XSPICE device, so neither setting moves its figures.

## Result

Three attempts, each on top of the one before, timed with `/usr/bin/time -v signoff sim signoff/adc.toml ramp --corner tt`:

| Attempt | Ramp at tt | Codes |
|---|---|---|
| landed converter | 898.8 s | reference |
| 1: merged unit devices, sub-ADC without test force for stages 2 to 8 | 727.0 s (0.81) | sample 47 one code higher, 0.07 LSB above its transition, as with the default charge tolerance |
| 2: default charge tolerance and xtrtol=7 | 655 s, loaded machine | the same codes as attempt 1 with the default tolerance |
| 3: merged clock drivers, shorter run | 599 s | the same codes as attempt 2 |

For the record the landed converter and the final one were then run one after the other on this machine: 1,078 s and 599 s, a ratio of 0.56. The landed converter's own runs on this machine took 865 s, 899 s and 1,078 s with different loads beside them, so the ratio lies between 0.56 and 0.69, short of the half that we aimed for, while the comparators now decide at the accuracy of the block benches. The final converter also carries the retimed strobes, whose codes differ from the landed converter's at sample 60 only (0.04 LSB below its transition). Against the landed settings with the default charge tolerance, which is what its latches needed, the ratio is about 0.4. It stays listed in signoff/pending as ramp_cpu.

With the stage-1 MDAC drawn and extracted, the ramp at tt took 491 s in one run and 574 s in another an hour later, and the landed converter took 767 s just before the second, a ratio of 0.75. The extracted stage 1 carries 206 transistors where its schematic has 131, because OTA1 and the switches are drawn as fingers in the bins of their devices.
