# First ota1 layout failed minimum area and latch-up rules

The first ota1 drawn by `layout/int1.py` had 16 Metal1 islands under 0.09 um2 (the gate bar of each single-finger transistor was 0.26 um long), one Metal3 track under 0.144 um2, and transistors more than 20 um from a substrate or well tie (LU.a, LU.b), because each row had a tie only at its ends.

Every gate bar is now at least 0.4 um long, every track is extended 0.3 um past its last via, and each row gets a tie strip before any device that would end more than 18 um past the previous one. The unit switch rows of int1_sc have a tie in every column. Both leaves are then clean in the kit's deck.
