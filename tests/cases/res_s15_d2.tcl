# Fifteen units in series, two dummies at each end
package require hoya
hoya::resistor res_s15_d2 -units 15 -connect series -dummies 2
