# Preset release kick

In the first pump the preset amplifier drove vctrl directly, with its Miller capacitor from the
amplifier's first stage to vctrl and a 1u pMOS to hold the output device off. In a hand-run chain
(schematic, tt) vctrl rose by 48 mV within 6 ns of the preset falling, and up to 94 µA flowed into
the filter.

The sink and the tail turned off on the fast edge of the preset level shifter, while the weak pMOS
took several nanoseconds to pull the output device's gate up through the Miller capacitor. The
output device kept sourcing meanwhile.

The amplifier now reaches vctrl through a pMOS switch (MSW), and the Miller capacitor sits on the
amplifier side of it. MSW opens from an inverter on the fast falling edge of `preset_h`, and a
small nMOS parks the amplifier output low, so MSW stays off. Opening the preset now puts 44 fC into
the filter at tt and 50 fC at ss, a 9.5 mV step on C2 that shares down to 0.8 mV (hand-run chain,
schematic).
