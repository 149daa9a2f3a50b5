source layout/draw.tcl
start combiner

tail combiner

# lower row: diode Q9 (cy), Q6 (cy to ey), Q5 (cx to ex), diodes Q7 and Q8 (cx)
foreach {x} {14.95 21.65 28.35 35.05 41.75} {
    place npn13G2 $x 15.0
    rect metal1 [expr {$x - 0.5}] 12.3 [expr {$x + 0.5}] 13.8
    rect metal1 [expr {$x - 0.6}] 16.2 [expr {$x + 0.6}] 17.2
}
rect metal2 20.725 14.3 29.275 15.7
rect metal2 24.0 4.5 26.0 15.7
rect metal1 0 11.8 22.15 12.4
rect metal1 27.85 11.8 50 12.4
rect metal1 12.0 11.8 12.6 17.2
rect metal1 12.0 16.6 15.55 17.2
rect metal1 43.0 11.8 43.6 17.2
rect metal1 34.45 16.6 43.6 17.2

# diodes' emitters (k) on metal3, down the left edge to the degeneration resistor under the tail
foreach {x} {14.95 35.05 41.75} {
    rect via2 [expr {$x - 0.35}] 14.65 [expr {$x + 0.35}] 15.35
}
rect metal3 0.8 14.3 42.7 15.7
place combiner_rk 5.32 -2.5
rect metal1 0.2 -2.48 1.52 -1.52
stack 0.3 -2.35 3
rect metal3 0.8 -2.45 1.4 15.7
rect metal1 5.3 -2.48 5.9 0.5

# C pair's collectors up to the quad's emitters, ex on metal2 and ey on metal3, each wide enough
# for the whole tail at C = 0.1 or 0.9
rect via1 27.85 16.35 28.85 17.1
rect metal2 27.35 16.25 29.35 23.7
rect via1 21.15 16.3 22.15 17.1
rect metal2 21.05 16.2 22.25 18.3
rect via2 21.15 17.45 22.15 18.2
rect metal3 21.0 17.35 22.3 23.7

# upper row: Q4 (y_n), Q2 (x_n) to out_p; Q1 (x_p), Q3 (y_p) to out_n
foreach {x} {14.95 21.65 28.35 35.05} {
    place npn13G2 $x 23.0
    rect metal1 [expr {$x - 0.6}] 24.2 [expr {$x + 0.6}] 25.2
}
rect metal2 20.725 22.3 29.275 23.7
foreach {x} {14.95 35.05} {
    rect via2 [expr {$x - 0.35}] 22.65 [expr {$x + 0.35}] 23.35
}
rect metal3 14.0 22.3 36.0 23.7
# base bars: x_n and x_p at 18.9 to 19.4, y_n and y_p 0.22 um above them at 19.62 to 20.22 (M1.e:
# 0.22 um beside a line wider than 0.3 um over a run of more than 1 um)
rect metal1 14.45 19.62 15.45 21.8
rect metal1 0 19.62 15.45 20.22
rect metal1 21.15 18.9 22.15 21.8
rect metal1 0 18.9 22.15 19.4
rect metal1 27.85 18.9 28.85 21.8
rect metal1 27.85 18.9 50 19.4
rect metal1 34.55 19.62 35.55 21.8
rect metal1 34.55 19.62 50 20.22

loads combiner 23.0 22.45

port_label gnd metal1 0.2 0.5 1.8 1.9
port_label vtail metal1 0.2 10.3 1.8 10.66
port_label cy metal1 0.2 11.9 1.8 12.3
port_label cx metal1 48.2 11.9 49.8 12.3
port_label y_n metal1 0.2 19.65 1.8 20.15
port_label x_n metal1 0.2 18.95 1.8 19.35
port_label x_p metal1 48.2 18.95 49.8 19.35
port_label y_p metal1 48.2 19.65 49.8 20.15
finish combiner
