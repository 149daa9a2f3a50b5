# blk_outbuf counted a ninth burst

The first version of blk_outbuf reported nine output bursts for eight enables and failed its own
count. The pulse source for `en` repeats, so a ninth enable came 1.3 ns before the end of the run and
the output started again. The run now ends five clock periods after the last disable, which leaves
the output resting low for about two periods before the end.
