# Ring around it
package require hoya
hoya::ring ring_a -cell dev_a -strips 2
