# deser4 lean / wordclk lean: ckl came too late, 86 ps before the next shift update

What failed: in the first (prototype) wordclk, the ckl chain was b -> 0.4/0.8 um -> 1.2/2.4 um -> 4/8 um
inverters, with the ck312 driver (1.5/3 um) also hung on the first stage. At tt, ckl rose 364 ps after the
rising edge of ck (116 ps flop + b inverter, about 80 ps per chain stage), i.e. 710 ps after the shift
register's clock (ckn, ck falling) and only 86 ps before the next one: the output register would have
loaded the shift register just before its next update, with no margin at the slow corner.

Cause: the first chain stage had a fan-out of about 7 (the second stage plus the ck312 driver) and the
last about 4 into ~140 fF (32 output flops x 2.1 um of clock gates plus 40 fF of wire); each stage of the
PSP lv devices took ~80 ps.

Fix: b inverter 0.6/1.2 um, chain 1/2, 3/6 (ng 2), 8/16 um (ng 4), ck312 driver 1.5/3 um on n1.
Figures after the fix: see benches/blocks/deserlean_tb.sp (wordclk_ckl_rise_after_ck_ps,
deser4_ckl_after_shift_clock_ps, deser4_shift_clock_after_ckl_ps) at tt, slow and fast.
