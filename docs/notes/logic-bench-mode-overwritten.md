# logic bench: the low-power case left low-power mode

**What failed.** The first run of the case low_power saw spare_pos 3 and 4 and pd_err low
after train_done.

**Cause.** The bench's PRBS check wrote CTRL (PRBS select and counter clear) as a whole word
and so wrote mode = full over the low-power mode that the case had set; the logic obeyed.

**Fix.** The bench's PRBS check keeps the other CTRL bits (`prbs_check(..., base=CTRL_LP)`).
The logic was not changed.
