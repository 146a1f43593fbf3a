"""HEIPL: 300 MHz integer-N charge-pump PLL hard macro on SKY130 - measurement, bench and table code."""
