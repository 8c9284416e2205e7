yamrefpipe wake: codes after power-down release, trims at 98 and 30
* ============================================================================
* wake.sp   whole converter from the power-down operating point
* ============================================================================

.include wakeup.sp
