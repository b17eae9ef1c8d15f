* =============================================================================
* tripler_core.spice  drawn core: followers and both cells
* =============================================================================

* The I cell switches on I and injects from Q, the Q cell the reverse.

.include input_follower.spice
.include tripler_cell.spice

.subckt tripler_core vdd gnd in_i_p in_i_n in_q_p in_q_n tank_i_p tank_i_n
+ tank_q_p tank_q_n collector_i_p collector_i_n collector_q_p collector_q_n
+ vupper vfollow vsink

* input followers
xfollow_ip vdd gnd in_i_p drive_i_p vfollow vsink input_follower
xfollow_in vdd gnd in_i_n drive_i_n vfollow vsink input_follower
xfollow_qp vdd gnd in_q_p drive_q_p vfollow vsink input_follower
xfollow_qn vdd gnd in_q_n drive_q_n vfollow vsink input_follower

* tripler cells, cross-connected
xcell_i vdd gnd drive_i_p drive_i_n drive_q_p drive_q_n collector_i_p collector_i_n
+       tank_i_p tank_i_n vupper tripler_cell
xcell_q vdd gnd drive_q_p drive_q_n drive_i_p drive_i_n collector_q_p collector_q_n
+       tank_q_p tank_q_n vupper tripler_cell

.ends tripler_core
