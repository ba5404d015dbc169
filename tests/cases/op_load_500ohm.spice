* a further 500 ohm across the tank nodes
rload OUTP OUTN 500
