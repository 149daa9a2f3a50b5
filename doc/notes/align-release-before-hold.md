# Relock after a brief return of the reference not in phase

In the logic bench's case of a reference that returns for a few periods and stops again
(W1_return_stop), the gate closed in every run through the three-held-windows rule. The first
version of the bench's loop model released the swallow counter on the first reference edge after
align rose, also when that edge came before the counter reached its terminal count. After the
final return, align rose 2 ns before a reference edge, the edge released the counter in advance,
and the counter ran through its terminal count without stopping. The first divided edge came
6.3 ns after the reference edge, the pump drove UP for most of a period, the ring overshot to
3.2 GHz, and the armed hold then tripped in three windows in a row.

The loop model now holds the counter at the next terminal count after align rises and releases
it only on a reference edge that finds it held, or after its own 12 ns. Every W1 run then relocks
in phase with the gate open. The swallow cell must release the same way: a reference edge
between the rise of align and the terminal count must not release the hold.
