candidate wide {{XMN1 w=8.0u}}
candidate Wide {{XMN2 w=12.0u}}
