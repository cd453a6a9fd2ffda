* Typical
.LIB res_typ
  .param rsh_rppd  = 260.0
.ENDL res_typ
* Worst Case
.LIB res_wcs
  .param rsh_rppd  = 28.6.0
.ENDL res_wcs
