* corner tt
.lib /nowhere/cornerRES.lib res_typ
.temp 27
