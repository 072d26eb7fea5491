candidate mishift_els_1 {}
