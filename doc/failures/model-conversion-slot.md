# Model bench conversion slot too short at ss_cold

The model bench's transistor record first started its 2 K conversion 8.5 us into the run. At ss_cold the
pedestal is 86 LSB, so the 0.5 K conversion needs 41 + 113 clocks and was still de-integrating when the second
start came. The logic ignored that start, and the reader, which takes each conversion's valid edge between
two start pulses, stopped with "conversion 1 never asserts valid" (signoff run column4, model bench at
ss_cold). The second start now comes at 10 us and the record runs to 23.5 us, room for a pedestal of 110 LSB
at 0.5 K and at 2 K.
