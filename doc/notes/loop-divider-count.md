# Feedback periods that no divider word gives

A short run of the ten-cycle check at typical counted the VCO cycles between successive feedback edges and found 28, 30, 26, 20 and 26 after the start. The modulator's words give 23 to 31, and 20 is not among them. The divider's own bench divides every ratio from 16 to 31 correctly with the logic's word timing, so the miss comes from the loop: a word that changes inside the divider's reading window, a glitch on the retimed feedback, or a spurious clock crossing in the count.

Open. The ten-cycle run prints the number of such periods as `count_errors`.
