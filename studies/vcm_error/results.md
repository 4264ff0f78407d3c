Written by run.py. 3 decks at 5.0 V tt 27 C, triode W/L 11.86/10 and follower W/L 18.6/12.5 from design/sizes.toml, z held at VDD/2 and every input copy built from V(vcm).

| vcm error (mV) | Iout(0, 0) (nA) | Iout(0, 0) (% of FS) | full scale (uA) | FS change (%) | run |
|---|---|---|---|---|---|
| +0 | -0.0000 | -0.0000 | 4.6339 | +0.00 | tt_5v_27c_vcm+0mv |
| +5 | +0.0000 | +0.0000 | 4.6304 | -0.08 | tt_5v_27c_vcm+5mv |
| -5 | +0.0000 | +0.0000 | 4.6374 | +0.08 | tt_5v_27c_vcm-5mv |

The largest |Iout(0, 0)| is 0.0000 % of full scale, against 0.5 % allowed for this case.
