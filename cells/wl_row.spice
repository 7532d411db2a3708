* =============================================================================
* wl_row.spice  Word-line driver and sleep clamp of one row
* =============================================================================
* VDDA, VSSA and VDD climb the word-line column to the rows' rails and touch
* no device here.

.include wl_driver.spice
.include wl_clamp.spice

.subckt wl_row IN WL SLEEP VDDP VSS VDDA VSSA VDD

XDRV   IN WL    VDDP VSS wl_driver
XCLAMP WL SLEEP VSS      wl_clamp

.ends wl_row
