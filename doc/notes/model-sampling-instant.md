# Sampling instant of the model's stage 1

The model_agreement row read -0.99 dB at tt in the sign-off runs of 621a475, against a limit of plus and minus 1 dB. The model's SNDR (60.27 dB) sat a dB below the converter's (61.27 dB) on the same 64 inputs, and 60 of the 64 codes differed, by up to 6 LSB.

The differences followed the input's slope. The sine deck reads each input as PHI1 falls at its source, and the model held exactly that value, but stage 1 holds the input about 0.8 ns earlier. The bootstrapped switches and Cs track the input with a lag, and the top-plate line falls only a little after the source edge. At the near-Nyquist sine's steepest slope of 8.6 mV/ns that is 7 mV, or 6 LSB. A fit of the converter's codes against input and slope put the lag at 0.81 ns. A pure delay leaves the SNDR of a long record alone, but 64 samples of a 10-bit converter carry only their own quantization pattern, and that pattern moves with every shift of a tenth of an LSB. With the model's stage-1 parameters of the same run, an input offset of 0.1 LSB moved its SNDR by up to 0.6 dB and a gain change of 0.05 % by 0.8 dB.

The stage-1 block deck now ends with one more period that samples a ramp of 8 mV/ns at decision 0. Its residue, read back through the static curve, gives the instant at which stage 1 holds its input (stage1_delay_ns, -0.82 ns at tt), and the model moves what stage 1 holds along the input's slope by that much. Stage 1's latches keep their own skew.

On the converter samples of the same sign-off run the model with this delay gives the same code in 55 of 64 samples and differs by one code in the other nine, each of them close to a code edge. The SNDR gap comes out at +0.85 dB. It stays close to the limit, because the nine marginal codes alone swing a 64-sample SNDR by that much: with delays of 0.80 and 0.85 ns the gap reads +0.02 and +0.80 dB. What the row can tell apart is a model that is wrong by several codes, which is what it now does not show.
