# pSD notches between PMOS units

The first drawing of gs_core failed DRC at pSD.b (six notches of 0.24 um, under the 0.31 um rule) between the halves of M5/M6 and of M7/M8. Each pmos PCell draws its own pSD 0.18 um beyond its active, and the units were placed 0.6 um apart. The script now draws one pSD over each whole PMOS row. The drc check of the gs_core configuration covers it.
