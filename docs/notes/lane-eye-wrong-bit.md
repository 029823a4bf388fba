# lane measure: the eye of the other half's bit, and a window apart from the compared bits

What failed: `measure.lane_figures` (benches/lane/measure.py) took each summer's eye from
`best_eye`, which tries every whole-UI delay up to 127 and keeps the largest eye that fits the
fold, without the alignment. Through a short channel the odd summer also shows the next bit,
which the even half decides, with a larger opening: in a schematic lane run of the first cut
through a shorter channel than the project's, the odd eye reported (268 mV, 0.70 UI) was that
bit's; on the bit the odd half decides it was 235 mV, 0.91 UI.
The eye and the energy were also taken from the last skipped word's ck312 edge to the table's
end (5.8 to 38 ns), while the compared bits were decided from 2.7 to 34.6 ns: a start-up
transient among the first compared bits showed in the error count but in neither figure. A
table cut at a row boundary (60 % of the run) gave figures over fewer bits, without an error.

Cause: the eye search knew neither which half decides which received bit (bit j of a word comes
from the even half for even j: demux8's s0, s2, s4, s6) nor which bits were compared; the window
was tied to words, not to the decisions of the compared bits; nothing compared the table's end
with the run's stop time.

Fix: `decided_eye` folds each summer only on the edges that decide its half's compared bits at
the lag `align` found (the even half decides the sent bits of the lag's parity), each edge before
the ck312 edge of the word that holds its bit; the energy is averaged from the first of those
edges to the last; `lane_figures(..., t_stop=...)` raises MeasureError for a table short of the
stop time. tests/test_measure.py holds a synthetic lane for each case (a summer that shows the
other half's next bit larger, a start-up transient inside and before the window, a cut table).
The lane's eye and energy figures in the README predate this and change with the next lane run.
