* ----------------------------------------------------------------------------
* previous_array.inc               an ADC array that holds the previous sample
* ----------------------------------------------------------------------------
* The including deck joins the arrays arrp and arrn to the outputs while
* joinc is high. While joined an ideal sample and hold follows each array;
* while apart it drives the array to the held voltage plus arrayshift, the
* offset of the ADC's reference from vocm, so every join brings the previous
* sample. At each leave the sample opens first, the join next and the
* restore closes last, so that the held value never sees the restore. Both
* arrays start at vdd/2 plus arrayshift.

Vshift    shift     0         {arrayshift}
Vfill     fillc     0         PWL(0 1 50n 1 60n 0)
Vstart    start     0         {vdd/2}
Efollowp  followp   0         arrp  0    1
Efollown  follown   0         arrn  0    1
Ssamplep  heldp     followp   joinc 0    swsample
Ssamplen  heldn     follown   joinc 0    swsample
Cheldp    heldp     0         1p
Cheldn    heldn     0         1p
Sfillp    heldp     start     fillc 0    swsample
Sfilln    heldn     start     fillc 0    swsample
Erestorep restorep  shift     heldp 0    1
Erestoren restoren  shift     heldn 0    1
Srestorep arrp      restorep  0 joinc    swrestore
Srestoren arrn      restoren  0 joinc    swrestore
.model swsample  sw vt=0.8  vh=0.1 ron=1k roff=1e12
.model swrestore sw vt=-0.2 vh=0.1 ron=1k roff=1e12
