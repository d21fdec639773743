garf16x8
========

garf16x8 is the 16-word by 8-bit register file built from gadrix cells and kit decoders, placed and routed by
OpenROAD. It is not built yet. Its ports are those of the flop-and-mux baseline garf16x8_flops, so the two can be
compared pin for pin. This page holds the rules that its benches and order of work must follow, so that they are
in place before the block is.

Order of work
-------------

garf16x8_flops needs kit cells only. It is swept to the shortest clock that its flow closes and extracted before
the read drivers are designed, and the read and write budgets of garf16x8 are set from its measured figures at
typ_1p20V_25C and slow_1p08V_125C.

Rate bench
----------

The read figures are taken in one transient with the words preloaded. Besides read_access_ratio (RA at 50% to the
output register's D at 50%), the bench prints read_period_ratio: the shortest clock period at which RD captures
correctly, with RA launched from the CLK port edge, so that clock insertion and setup count as they do for writes.

The write period is searched on a grid of periods in parallel, in both blocks alike. Between writes there are
idle cycles in which WE is low and WA and WD change. A period passes only when every single write lands and every
word addressed during an idle cycle keeps its value. The words are read back afterwards at a fixed slow clock.
