* the allowed 0.5 nH of supply route, from the source node supply to the pin vdd
rroute supply route 0.2
lroute route vdd 0.5n
