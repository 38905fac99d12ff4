* ----------------------------------------------------------------------------
* pulse_train.spice    standard biphasic pulse, repeated every period
* ----------------------------------------------------------------------------

* Cathodic first: phase, gap, phase, then SHORT until 1 us before the next
* cathodic start. The channel starts from its operating point with SHORT
* high, so the electrode starts discharged. A hold longer than the run
* keeps SHORT released after the anodic phase, for a pulse without its
* shorting interval.

* EN falls at en_cut, rises at en_back and falls again at en_cut2. The
* defaults lie far beyond every run, so EN stays high.
.param en_cut  = 1
.param en_back = 2
.param en_cut2 = 3
VEN   EN       0 PWL(0 {vdd} {en_cut} {vdd} {en_cut + edge} 0 {en_back} 0 {en_back + edge} {vdd}
+                    {en_cut2} {vdd} {en_cut2 + edge} 0)
VCAT  CATHODIC 0 PULSE(0 {vdd} {start} {edge} {edge} {phase} {period})
VAN   ANODIC   0 PULSE(0 {vdd} {start + phase + gap} {edge} {edge} {phase} {period})
VSH   SHORT    0 PULSE({vdd} 0 {start - 1u} {edge} {edge} {2 * phase + gap + 1u + 2 * edge + hold} {period})
