pub struct Named;
pub fn one() -> f64 {
    1.0
}
