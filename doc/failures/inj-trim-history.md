# Trim step depends on how long a code has been set

The trim capacitors hang on `d2` behind NMOS switches, which pass a high level only up to about vdd minus their threshold. Once a bank is switched on, its plate charges towards that level through a switch in weak inversion, so the plate is not at its final voltage on the first reference edge. At the slow corner, a sweep that restarted the transient from its operating point for each code gave steps of about 45 ps (with a bank 15% larger than the final one), while a code held for two reference periods gave 17 ps with the final bank. At tt the two methods agreed within 0.1 ps.

Fix: the bench holds each code for two reference periods and measures on the second edge, which is how the trim is used (the search holds each code for a whole window). The plate level also makes the step follow vdd minus the threshold, which can cancel the slower devices at the slow corner. The trip point of A3 sets how strongly, as the note on the trim step over corners describes.
