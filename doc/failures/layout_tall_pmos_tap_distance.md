# Tall pmos too far from its well tap

Each transistor row had one tap strip along its bottom edge. In the OTA's pmos rows the devices are 20 to 32 um wide and drawn upright, so the top of their diffusion lay more than 15 um from the strip, and Magic reported LU.3 (P-diffusion within 15 um of an N-tap) on 22 spots.

A pmos row now puts a vertical N-tap, 0.4 um wide and as tall as the row, beside every device taller than 10 um. The spacing between such devices grows from 1 to 2.2 um.
