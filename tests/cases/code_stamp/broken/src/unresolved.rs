pub fn f() {
    crate::gone::g();
}
