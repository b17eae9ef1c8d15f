* =============================================================================
* en_high.spice  en held at the least high level of 1.2 V logic
* =============================================================================

* Every bench of the running IP holds en at 0.9 V, the least level that the
* specification of en calls high, so each row is met with the weakest gate
* drive that the IP must accept.

ven en 0 0.9
