# model: lock to 1 kHz can't be judged over 2 us

## Failure
The model's first lock time took the LO frequency over windows of 4 reference periods (2 us). After acquisition that frequency kept swinging by up to 7.7 kHz at typical on 27.12 MHz, so no channel ever counted as locked to 1 kHz, although the loop had settled within about 50 us of closing.

## Cause
The modulator's error is cancelled only to a residue of about 100 to 125 ps of timing error on the LO at the three corners, and that residue is correlated over a few reference periods. Over 2 us it shows as several kHz of apparent frequency at the LO. A larger residue, as the model gave while its detector curve was wrong (see the note on the detector's pulse spacing), still reached 1 kHz over 16 us windows.

## Fix
The lock time takes the LO frequency over 64 reference periods (32 us), the lock detector's own window. It counts to the end of the first window after which every window stays within 1 kHz to the end of the run (600 reference periods after the loop closes), so it is late by up to 32 us rather than early. A channel that never stays within 1 kHz gets the run's length as its lock time, which the bench says in its log.
