* the kit's compatibility mode, as the kit's spinit sets it, for decks run with ngspice from the project root
set ngbehavior=hsa
