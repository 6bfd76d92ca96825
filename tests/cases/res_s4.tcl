# Four units in series, one dummy at each end
package require hoya
hoya::resistor res_s4 -units 4 -connect series -dummies 1
