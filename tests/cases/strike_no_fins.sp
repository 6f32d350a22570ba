* a transistor on the net without a fin count

Mdown out in 0 0 nmos_lvt l=20n
