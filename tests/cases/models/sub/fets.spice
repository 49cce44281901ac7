* devices of section one
.subckt kept_fet d g s b
+ w=1 l=1
xh d g s b helper_fet
.ends kept_fet
.subckt helper_fet d g s b
m1 d g s b shared_card w=1 l=1
.ends helper_fet
.subckt other_fet d g s b
m1 d g s b other_card w=1 l=1
.ends other_fet
