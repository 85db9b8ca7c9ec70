Model access short by 9% on its first fit
=========================================

The first fit of the model's read path took the column's sense and output delays from one
extracted column read through kit buffers, a buf_1 on sae and on the wordline for each column,
and read only a stored one, so dout only rose. The model then gave about 2.0 ns at tt against
2.199 ns for the whole macro on the extracted column (runs of the model bench's decks with
ngspice outside CI, 2026-12-25). That is within the model_access limit of 10%, but with little
room.

A copy of the whole-macro access deck with the times of sae, the wordlines and each sense latch
saved (same day, tt) showed where the difference lay. sae and the wordline rose within about 10 ps of
the periphery run's figures, but in the macro the latch of a read that takes dout
high resolved 0.36 ns after sae and that of a read that takes dout low 0.47 ns, against 0.29 ns
for the column run's one read. The reset side of the latch is slower than its set side,
and a buf_1 on one column's sae gives a much sharper edge than the macro's buf_8 on sixteen.

The column run now drives sae from a buf_8 and the wordline from the row decoder's own driver,
each with the other fifteen columns as their measured pin loads, reads a one and then a zero,
and the model takes the slower direction. The model bench at tt gives 2.096 ns against
2.199 ns, 4.7% (signoff sim of the model bench at tt on the working tree, 2026-12-25). The rest
is mostly the vddp droop of sixteen columns precharging through the header, which the periphery
run with one column does not draw.
