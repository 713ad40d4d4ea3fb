* Well junctions of the switched banks

* No junction is added here. Magic's extraction carries each bank's p-well to deep n-well
* and deep n-well to substrate capacitances as plain capacitors (53 and 69 fF in bank_in,
* the substrate on the bank's own vss through its tap ring), and every signed-off run
* simulates both banks extracted, so a diode at this level would count each junction a
* second time. Both wells keep their DC path through their 186 kohm resistors in the bank.
*
* A --schematic run therefore holds no well junction. Its p-well and deep n-well nodes sit
* on those resistors alone and float at RF. In the bank bench at tt the schematic off
* capacitance reads 72 fF for bank_in (87 fF with the diodes, 135 fF extracted) and 96 fF
* for bank_load (114 and 175 fF).
