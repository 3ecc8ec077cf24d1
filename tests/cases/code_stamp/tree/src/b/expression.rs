pub fn value() -> f64 {
    0.5
}
