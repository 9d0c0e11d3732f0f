* nwell_shield: n-well under the resistor string, a closed n-tap ring inside its edge
.subckt nwell_shield AVDD
.ends nwell_shield
