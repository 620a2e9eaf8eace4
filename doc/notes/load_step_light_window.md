# Load-step light window

## Symptom

After the CMP driver became buf_16, the post script of `load_step` stopped at ff_hot with "fewer than two cycle starts between 2e-05 and 5e-05 s", so main_corners and the load step's stress rows gave no value there.

## Cause

At ff_hot, 10 uA, a skip cycle lasts about 16.7 us, and the light-load window before the step was 30 us long. A window shorter than two cycles holds two burst starts only when the bursts happen to fall early in it. The buffer change moved the bursts by a few microseconds (33.6 and 50.3 us against a window of 20 to 50 us), and one start fell out.

## Fix

Each light window now holds 36 us, two of the longest skip cycles with some margin, and the step moves to 56 us, the return to 72 us and the end to 108 us. The heavy window stays at 12 us.
