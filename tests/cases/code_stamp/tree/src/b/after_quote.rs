pub fn f() -> bool {
    true
}
