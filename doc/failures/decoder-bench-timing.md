# Decoder bench timing at the crossings

## Symptom

`make crossings` on the circuits of 95ed481 stopped the decoder bench at ff 1.08 V -40 C and sf 1.32 V 125 C, where the early-end case's FIRE was not seen, and missed at tt 1.08 V with VPP 3.6 V, where the address-change case showed no pulse (crossings_decoder in signoff/pending).

## Cause

The bench, not the block. We ran the old bench again at ff_1v08_m40c and vpp3v6_vdd1v08. It sampled every state at a fixed time and drove VWPHI from a PWL whose pulses were placed for the FIRE times at typical, where FIRE follows ARM by 268 ns.

- At ff 1.08 V -40 C FIRE follows ARM by 324 ns. In the early-end case the PWL raised VWPHI at 2630 ns, 44 ns before FIRE was due. VWPHI set PA, and PA cleared ARM, as ARM = WLEN and PGM and (FIRE or not (PA or DIS)) requires, so the ARM ramp went back to VSS from 0.48 V and no FIRE came. The address-change case lost its pulse the same way, and the measures that looked for the missing discharges failed.
- At tt 1.08 V with VPP 3.6 V FIRE rose at 3222.7 ns in the address-change case, 2.7 ns after the fixed sample at 3220 ns, so the sample saw no pulse.
- We did not run the old bench again at sf 1.32 V 125 C. There FIRE follows ARM by 284 ns, which also falls after the PWL's VWPHI rise in the early-end case.

In each case the interlock did what the architecture specifies.

## Fix

- Each program case now sets its address and data 50 ns before WLEN and raises STROBE 250 ns after WLEN (with WLEN in the first case). The event that ends the pulse (STROBE, WLEN, the address or PGM) comes 750 ns after WLEN, well past the longest ARM delay of about 485 ns.
- The VWPHI stand-in follows FIRE through two RC delays and an ideal comparator. It rises about 28 ns after FIRE and falls about 60 ns after it.
- Every state is sampled midway between the measured events that bound it: the WLEN, FIRE, VWPHI, DIS, PGM and address edges. A pulse has to rise while its own WLEN is high, so a missing pulse fails its own case and the bench does not take the next case's pulse instead.
- Our first stand-in used kit gates. At ss -40 C with VDD 1.08 V, that stand-in held VWPHI at 0.61 V while VDD was still at 0.67 V in the ramp. Through PA and HOLD, this latched rows on (power_rowon_count 5.3) until VDD passed about 0.7 V. The ideal comparator holds VWPHI at VSS until FIRE rises. We have not checked whether the gate supply's own VWPHI does the same in the macro's supply ramp.

With these changes the bench works at all eight crossings. FIRE follows WLEN by 220 to 324 ns, and DIS clears 44 to 66 ns after VWPHI falls.
