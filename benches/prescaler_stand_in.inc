* Prescaler stand-in for the QVCO decks

* take the prescaler bias currents into their input diodes
xpre0 ipre0 ipre0 0 0 sg13_lv_nmos w=4u l=0.26u
xpre1 ipre1 ipre1 0 0 sg13_lv_nmos w=4u l=0.26u
