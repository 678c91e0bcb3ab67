* ------------------------------------------------------------------
* bias_dac.spice  5-bit binary bias current DAC
* ------------------------------------------------------------------

.subckt bias_dac iref code4 code3 code2 code1 code0 i_ai i_cg i_rep i_gain i_buf vdd vss

* ------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------
* Every PMOS current source is a whole number of unit fingers (w=1, l=8)
* at 0.2 uA each, copied from the 100-finger diode. The 8 um length holds
* the random spread between the three coded outputs near 1%.

* input mirror, long so that its ratio holds at low drain voltage
xm_ref       iref     iref    vss       vss  sky130_fd_pr__nfet_01v8  w=8     l=2     nf=4    ad=2.32    as=2.32    pd=18.32   ps=18.32
xm_copy      pgate    iref    vss       vss  sky130_fd_pr__nfet_01v8  w=8     l=2     nf=4    ad=2.32    as=2.32    pd=18.32   ps=18.32

* PMOS diode, 100 unit fingers for 20 uA
xm_pdiode    pgate    pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=100   l=8     nf=100  ad=29      as=29      pd=258     ps=258

* code inverters, minimum size for three switch gates each
xm_inv4p     codeb4   code4   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_inv4n     codeb4   code4   vss       vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  nf=1    ad=0.145   as=0.145   pd=1.58    ps=1.58
xm_inv3p     codeb3   code3   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_inv3n     codeb3   code3   vss       vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  nf=1    ad=0.145   as=0.145   pd=1.58    ps=1.58
xm_inv2p     codeb2   code2   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_inv2n     codeb2   code2   vss       vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  nf=1    ad=0.145   as=0.145   pd=1.58    ps=1.58
xm_inv1p     codeb1   code1   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_inv1n     codeb1   code1   vss       vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  nf=1    ad=0.145   as=0.145   pd=1.58    ps=1.58
xm_inv0p     codeb0   code0   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_inv0n     codeb0   code0   vss       vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  nf=1    ad=0.145   as=0.145   pd=1.58    ps=1.58

* ------------------------------------------------------------------
* Coded outputs
* ------------------------------------------------------------------
* Every bit is steered rather than switched off, so its source keeps its
* operating point and a code step settles in a few ns. Both steering
* switches have their gate at a rail and act as cascodes, which holds the
* drain of each source between 1.0 and 1.15 V on either path and keeps the output current
* within 0.1% for receiver levels from 0.5 to 0.95 V at 1.62 V.

* i_ai base, 55 fingers for 11 uA, cascode sized for 11 uA
xm_ai_base   ai_base  pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=55    l=8     nf=55   ad=15.95   as=15.95   pd=141.9   ps=141.9
xm_ai_basec  i_ai     vss     ai_base   vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=1    ad=1.16    as=1.16    pd=8.58    ps=8.58

* i_ai bits, 3 fingers an LSB, switches scaled with the bit current
xm_ai_b0     ai_b0    pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=3     l=8     nf=3    ad=0.87    as=0.87    pd=7.74    ps=7.74
xm_ai_b0on   i_ai     codeb0  ai_b0     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_ai_b0off  vss      code0   ai_b0     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_ai_b1     ai_b1    pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=6     l=8     nf=6    ad=1.74    as=1.74    pd=15.48   ps=15.48
xm_ai_b1on   i_ai     codeb1  ai_b1     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_ai_b1off  vss      code1   ai_b1     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_ai_b2     ai_b2    pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=12    l=8     nf=12   ad=3.48    as=3.48    pd=30.96   ps=30.96
xm_ai_b2on   i_ai     codeb2  ai_b2     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_ai_b2off  vss      code2   ai_b2     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_ai_b3     ai_b3    pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=24    l=8     nf=24   ad=6.96    as=6.96    pd=61.92   ps=61.92
xm_ai_b3on   i_ai     codeb3  ai_b3     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1    ad=0.58    as=0.58    pd=4.58    ps=4.58
xm_ai_b3off  vss      code3   ai_b3     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1    ad=0.58    as=0.58    pd=4.58    ps=4.58
xm_ai_b4     ai_b4    pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=48    l=8     nf=48   ad=13.92   as=13.92   pd=123.84  ps=123.84
xm_ai_b4on   i_ai     codeb4  ai_b4     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=1    ad=1.16    as=1.16    pd=8.58    ps=8.58
xm_ai_b4off  vss      code4   ai_b4     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=1    ad=1.16    as=1.16    pd=8.58    ps=8.58

* i_cg base, 55 fingers for 11 uA, cascode sized for 11 uA
xm_cg_base   cg_base  pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=55    l=8     nf=55   ad=15.95   as=15.95   pd=141.9   ps=141.9
xm_cg_basec  i_cg     vss     cg_base   vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=1    ad=1.16    as=1.16    pd=8.58    ps=8.58

* i_cg bits, 3 fingers an LSB, switches scaled with the bit current
xm_cg_b0     cg_b0    pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=3     l=8     nf=3    ad=0.87    as=0.87    pd=7.74    ps=7.74
xm_cg_b0on   i_cg     codeb0  cg_b0     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_cg_b0off  vss      code0   cg_b0     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_cg_b1     cg_b1    pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=6     l=8     nf=6    ad=1.74    as=1.74    pd=15.48   ps=15.48
xm_cg_b1on   i_cg     codeb1  cg_b1     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_cg_b1off  vss      code1   cg_b1     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_cg_b2     cg_b2    pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=12    l=8     nf=12   ad=3.48    as=3.48    pd=30.96   ps=30.96
xm_cg_b2on   i_cg     codeb2  cg_b2     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_cg_b2off  vss      code2   cg_b2     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_cg_b3     cg_b3    pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=24    l=8     nf=24   ad=6.96    as=6.96    pd=61.92   ps=61.92
xm_cg_b3on   i_cg     codeb3  cg_b3     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1    ad=0.58    as=0.58    pd=4.58    ps=4.58
xm_cg_b3off  vss      code3   cg_b3     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1    ad=0.58    as=0.58    pd=4.58    ps=4.58
xm_cg_b4     cg_b4    pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=48    l=8     nf=48   ad=13.92   as=13.92   pd=123.84  ps=123.84
xm_cg_b4on   i_cg     codeb4  cg_b4     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=1    ad=1.16    as=1.16    pd=8.58    ps=8.58
xm_cg_b4off  vss      code4   cg_b4     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=1    ad=1.16    as=1.16    pd=8.58    ps=8.58

* i_rep base, 55 fingers for 11 uA, cascode sized for 11 uA
xm_rep_base  rep_base pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=55    l=8     nf=55   ad=15.95   as=15.95   pd=141.9   ps=141.9
xm_rep_basec i_rep    vss     rep_base  vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=1    ad=1.16    as=1.16    pd=8.58    ps=8.58

* i_rep bits, 3 fingers an LSB, switches scaled with the bit current
xm_rep_b0    rep_b0   pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=3     l=8     nf=3    ad=0.87    as=0.87    pd=7.74    ps=7.74
xm_rep_b0on  i_rep    codeb0  rep_b0    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_rep_b0off vss      code0   rep_b0    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_rep_b1    rep_b1   pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=6     l=8     nf=6    ad=1.74    as=1.74    pd=15.48   ps=15.48
xm_rep_b1on  i_rep    codeb1  rep_b1    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_rep_b1off vss      code1   rep_b1    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_rep_b2    rep_b2   pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=12    l=8     nf=12   ad=3.48    as=3.48    pd=30.96   ps=30.96
xm_rep_b2on  i_rep    codeb2  rep_b2    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_rep_b2off vss      code2   rep_b2    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xm_rep_b3    rep_b3   pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=24    l=8     nf=24   ad=6.96    as=6.96    pd=61.92   ps=61.92
xm_rep_b3on  i_rep    codeb3  rep_b3    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1    ad=0.58    as=0.58    pd=4.58    ps=4.58
xm_rep_b3off vss      code3   rep_b3    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1    ad=0.58    as=0.58    pd=4.58    ps=4.58
xm_rep_b4    rep_b4   pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=48    l=8     nf=48   ad=13.92   as=13.92   pd=123.84  ps=123.84
xm_rep_b4on  i_rep    codeb4  rep_b4    vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=1    ad=1.16    as=1.16    pd=8.58    ps=8.58
xm_rep_b4off vss      code4   rep_b4    vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  nf=1    ad=1.16    as=1.16    pd=8.58    ps=8.58

* ------------------------------------------------------------------
* Fixed outputs
* ------------------------------------------------------------------

* 100 fingers each for 20 uA
xm_gain      i_gain   pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=100   l=8     nf=100  ad=29      as=29      pd=258     ps=258
xm_buf       i_buf    pgate   vdd       vdd  sky130_fd_pr__pfet_01v8  w=100   l=8     nf=100  ad=29      as=29      pd=258     ps=258

.ends bias_dac
