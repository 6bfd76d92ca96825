# Four units in parallel, one dummy at each end
package require hoya
hoya::resistor res_p4 -units 4 -connect parallel -dummies 1
